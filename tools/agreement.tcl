source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] dcmeasure.tcl]

set agreement_levels {0.05 0.1 0.3 0.5 0.7 0.9}

# The dc bench with its range and level set and reltol 1e-4, run as it stands otherwise.
# At 1e-3 the mean at 0.05 FS in the 50 uA range read 0.095 %FS off 1e-4 and 1e-5 (dc bench, tt).
proc dc_deck {range level} {
    lassign [model_environment] directory header netlist
    set body [bench_body dc [list .param\ range=0 .param\ range=$range \
        .param\ level=0.37 .param\ level=$level .options\ klu .options\ klu\ reltol=1e-4]]
    return [join [concat [list "agreement dc range $range level $level" ".include $header" \
        ".include $netlist"] $body] \n]\n
}

# Each transistor run works in a folder of its own with one ngspice thread, and the runs go one
# after another, since signoff keeps a worker on every core.
proc run_dc {directory} {
    global agreement_levels
    set runs {}
    foreach range {0 1} {
        foreach level $agreement_levels {
            set folder [file join $directory dc_${range}_$level]
            file delete -force $folder
            file mkdir $folder
            write_spiceinit $folder
            write_file [file join $folder dc.sp] [dc_deck $range $level]
            run_job $folder dc "ngspice -b dc.sp"
            lappend runs [list $range $level $folder]
        }
    }
    return $runs
}

proc agreement_main {} {
    global agreement_levels model_settings
    lassign [model_environment] directory
    set started [clock milliseconds]
    set runs [run_dc $directory]
    set parameters [characterise $directory]
    compile_model $directory
    set capacitance [dict get $model_settings bench_capacitance]
    write_parameters [file join $directory params.txt] $parameters $capacitance 1
    foreach entry $runs {
        lassign $entry range level folder
        set tag model_${range}_$level
        run_model $directory $tag params.txt $tag.bits [concat \
            [timing_arguments] +range=$range +level=$level +skip=32 +count=64]
    }

    set lines {}
    set worst 0.0
    foreach entry $runs {
        lassign $entry range level folder
        check_spice_log [file join $folder dc.log]
        set transistors [lindex [dc_means [file join $folder dc.txt]] 0]
        set tag model_${range}_$level
        set model [weighted_mean [model_bits [file join $directory $tag.log] \
            [file join $directory $tag.bits]] [triangle_weights 64]]
        set difference [expr {100.0 * ($model - $transistors)}]
        set name [string map {. _} "${range}_$level"]
        lappend lines [figure_line transistor_mean_$name $transistors]
        lappend lines [figure_line model_mean_$name $model]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    lappend lines [figure_line diff_pct [expr {abs($worst)}]]
    lappend lines [figure_line wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {agreement_main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
