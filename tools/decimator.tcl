set project_root [file dirname [file dirname [file normalize [info script]]]]

# BENCHES
# Each bench is a top module, its sources, its plusargs, the figure that it prints on its
# last line, the first words of the other lines it may print, and the word that begins
# a line reporting a problem.
set benches {
    {
        top decimator_tb
        sources {bench/decimator_tb.sv model/urbsigma_model.sv rtl/sinc3.sv}
        plusargs {+params= tests/cases/model_nominal.txt}
        figure failures
        words {case fail}
        problem fail
    }
    {
        top decimator_reset_tb
        sources {bench/decimator_reset_tb.sv rtl/sinc3.sv}
        plusargs {}
        figure unknowns
        words {checked unknown}
        problem unknown
    }
}

# READING THE OUTPUT

# Returns the count on the figure line. That line must be the last one and the only one
# that names the figure, and every other line must begin with one of the words.
proc read_figure {text name words problem} {
    set lines [split [string trimright $text \n] \n]
    set value {}
    set figure_line 0
    set problems 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match "$name *" $line] || $line eq $name} {
            if {$value ne {}} {
                error "line $number: $name given twice"
            }
            if {![regexp "^$name = (0|\[1-9\]\[0-9\]{0,8})\$" $line -> value]} {
                error "line $number: cannot read '$line'"
            }
            set figure_line $number
            continue
        }
        set word [lindex [split $line " "] 0]
        if {$word ni $words || ![regexp {^\S+ \S} $line]} {
            error "line $number: cannot read '$line'"
        }
        if {$word eq $problem} {
            incr problems
        }
    }
    if {$value eq {}} {
        error "no $name line"
    }
    if {$figure_line != [llength $lines]} {
        error "line $figure_line: $name is not the last line"
    }
    if {$value == 0 && $problems > 0} {
        error "$name = 0 after $problems lines that begin with '$problem'"
    }
    return $value
}

# RUNNING

proc build_directory {} {
    global env project_root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $project_root build dec]
    }
    file mkdir $directory
    return $directory
}

# Plusargs are pairs of a prefix and a file of the project, which must exist.
proc run_bench {bench directory} {
    global project_root
    set top [dict get $bench top]
    set sources {}
    foreach source [dict get $bench sources] {
        set path [file join $project_root $source]
        if {![file isfile $path]} {
            error "$top: $source is missing"
        }
        lappend sources $path
    }
    set plusargs {}
    foreach {prefix file} [dict get $bench plusargs] {
        set path [file join $project_root $file]
        if {![file isfile $path]} {
            error "$top: $file is missing"
        }
        lappend plusargs $prefix$path
    }

    # Icarus writes nothing for clean sources, so any message is taken as a fault.
    set image [file join $directory $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} output]} {
        error "$top: iverilog failed: $output"
    }
    if {$output ne ""} {
        error "$top: iverilog printed: $output"
    }

    # The bench stops itself at a clock count, so no time limit is set here.
    set code [catch {exec vvp -n $image {*}$plusargs < /dev/null 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set channel [open [file join $directory $top.log] w]
    puts $channel $output
    close $channel
    if {$code != 0} {
        error "$top: vvp failed: [join [lrange [split $output \n] end-9 end] \n]"
    }
    if {[catch {read_figure $output [dict get $bench figure] [dict get $bench words] \
            [dict get $bench problem]} value]} {
        error "$top: $value"
    }
    return $value
}

proc main {} {
    global benches
    set directory [build_directory]
    set figures {}
    foreach bench $benches {
        lappend figures [dict get $bench figure] [run_bench $bench $directory]
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "decimator: $message"
        exit 1
    }
}
