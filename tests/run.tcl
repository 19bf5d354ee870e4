set project_root [file dirname [file dirname [file normalize [info script]]]]
cd $project_root
source [file join $project_root tests harness.tcl]

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set line 0
    foreach text [split [read $channel] \n] {
        incr line
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> name reason]} {
            close $channel
            error "$path:$line: a listed miss needs a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# LOAD TESTS
set broken 0
if {[catch {read_misses [file join $project_root tests misses.txt]} misses]} {
    puts stderr $misses
    set misses [dict create]
    set broken 1
}

set files [lsort [glob -nocomplain -directory [file join $project_root tests] test_*.tcl]]
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message]} {
        set name [file tail $file]
        lappend test_names $name
        dict set test_failures $name "file does not load: $message"
    }
}

# REPORT
set passed 0
set failed 0
set unlisted 0
foreach name $test_names {
    if {![dict exists $test_failures $name]} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "PASS $name (listed as a miss, which can be removed)"
        }
        continue
    }
    incr failed
    set detail [dict get $test_failures $name]
    if {[dict exists $misses $name]} {
        puts "MISS $name: $detail (listed: [dict get $misses $name])"
    } else {
        puts "FAIL $name: $detail"
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni $test_names} {
        puts "listed miss $name names no test"
    }
}
if {[llength $test_names] == 0} {
    puts stderr "no test found in tests/test_*.tcl"
    set broken 1
}
puts "$passed passed, $failed failed"

if {$broken || $unlisted > 0} {
    exit 1
}
