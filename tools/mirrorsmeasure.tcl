source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Records of mirrors.txt:
#   out RANGE LEVEL STEP IIN IOUT      range mirror, S1 at VCM + STEP
#   dac STEP IREF IDAC                  DAC1 into S1
#   drift CELSIUS RANGE IIN IOUT IREF IDAC
proc read_mirrors {path} {
    set out [dict create]
    set dac [dict create]
    set drift [dict create]
    foreach record [read_key_values $path] {
        lassign $record line key values
        set where "$path:$line"
        switch -- $key {
            out {
                if {[llength $values] != 5} {
                    error "$where: out takes range, level, step, iin and iout"
                }
                lassign $values range level step iin iout
                check_range $range $where
                set key [list $range [parse_number $level "$where: level"] [parse_number $step "$where: step"]]
                if {[dict exists $out $key]} {
                    error "$where: out $key given twice"
                }
                dict set out $key [list [positive $iin "$where: iin"] [positive $iout "$where: iout"]]
            }
            dac {
                if {[llength $values] != 3} {
                    error "$where: dac takes step, iref and idac"
                }
                lassign $values step iref idac
                set step [parse_number $step "$where: step"]
                if {[dict exists $dac $step]} {
                    error "$where: dac step $step given twice"
                }
                dict set dac $step [list [positive $iref "$where: iref"] [positive $idac "$where: idac"]]
            }
            drift {
                if {[llength $values] != 6} {
                    error "$where: drift takes temperature, range, iin, iout, iref and idac"
                }
                lassign $values celsius range iin iout iref idac
                check_range $range $where
                set key [list $range [parse_number $celsius "$where: temperature"]]
                if {[dict exists $drift $key]} {
                    error "$where: drift $key given twice"
                }
                set currents {}
                foreach value [list $iin $iout $iref $idac] name {iin iout iref idac} {
                    lappend currents [positive $value "$where: $name"]
                }
                dict set drift $key $currents
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
    }
    return [list $out $dac $drift]
}

proc check_range {range where} {
    if {$range ni {0 1}} {
        error "$where: range '$range' is neither 0 nor 1"
    }
}

proc positive {text what} {
    set value [parse_number $text $what]
    if {$value <= 0} {
        error "$what: $value A is not positive"
    }
    return $value
}

# OUTPUT RESISTANCE

# Change of the output current over the steps, in percent of the current at
# the centre step.
proc output_change_pct {currents what} {
    foreach step {-0.05 0.0 0.05} {
        if {![dict exists $currents $step]} {
            error "$what: no point at step $step V"
        }
    }
    set low [dict get $currents -0.05]
    set centre [dict get $currents 0.0]
    set high [dict get $currents 0.05]
    return [expr {100.0 * abs($high - $low) / $centre}]
}

proc levels_of {out} {
    set levels {}
    foreach key [dict keys $out] {
        set level [lindex $key 1]
        if {$level ni $levels} {
            lappend levels $level
        }
    }
    return [lsort -real $levels]
}

proc range_output_pct {out range} {
    set changes {}
    foreach level [levels_of $out] {
        set currents [dict create]
        foreach key [dict keys $out] {
            lassign $key key_range key_level step
            if {$key_range == $range && $key_level == $level} {
                dict set currents $step [lindex [dict get $out $key] 1]
            }
        }
        lappend changes [output_change_pct $currents "range $range, level $level"]
    }
    return [worst $changes]
}

# RANGE RATIO

# Error of the high-range gain times ten against the low-range gain, in percent.
proc ratio_error_pct {out level} {
    foreach range {0 1} {
        set key [list $range $level 0.0]
        if {![dict exists $out $key]} {
            error "no centre point for range $range at level $level"
        }
        lassign [dict get $out $key] iin iout
        set gain($range) [expr {$iout / $iin}]
    }
    return [expr {100.0 * (10.0 * $gain(1) / $gain(0) - 1.0)}]
}

# DRIFT

# Mirror-path gain normalised to the DAC, whose ratio sets the bitstream mean.
proc path_gain {currents range} {
    lassign $currents iin iout iref idac
    set ratio [expr {$range == 1 ? 10.0 : 1.0}]
    return [expr {($ratio * $iout / $iin) / ($idac / $iref)}]
}

proc drift_pct {drift range} {
    set gains [dict create]
    foreach key [dict keys $drift] {
        lassign $key key_range celsius
        if {$key_range == $range} {
            dict set gains $celsius [path_gain [dict get $drift $key] $range]
        }
    }
    foreach celsius {-40.0 27.0 125.0} {
        if {![dict exists $gains $celsius]} {
            error "drift: range $range has no point at $celsius C"
        }
    }
    set values [dict values $gains]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {100.0 * $spread / [dict get $gains 27.0]}]
}

proc main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: mirrorsmeasure.tcl ?mirrors.txt?"
    }
    set path [input_path $arguments 0 mirrors.txt]
    lassign [read_mirrors $path] out dac drift

    set levels [levels_of $out]
    if {[llength $levels] == 0} {
        error "$path: no range-mirror points"
    }
    set ratio_errors {}
    foreach level $levels {
        lappend ratio_errors [ratio_error_pct $out $level]
    }

    set dac_currents [dict create]
    dict for {step currents} $dac {
        dict set dac_currents $step [lindex $currents 1]
    }

    set figures [list \
        rout_low_pct [range_output_pct $out 0] \
        rout_high_pct [range_output_pct $out 1] \
        rout_dac_pct [output_change_pct $dac_currents dac] \
        ratio_err_pct [worst $ratio_errors] \
        drift_pct [worst [list [drift_pct $drift 0] [drift_pct $drift 1]]]]
    foreach {name value} $figures {
        puts [figure_line $name $value]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "mirrorsmeasure: $message"
    exit 1
}
