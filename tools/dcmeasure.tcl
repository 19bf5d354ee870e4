source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc read_dc {path} {
    set scalars [dict create]
    set bits [dict create]
    foreach record [read_key_values $path] {
        lassign $record line key values
        switch -- $key {
            range - iin - iref - vddd {
                take_scalar scalars $key $values "$path:$line"
            }
            bit {
                if {[llength $values] != 2} {
                    error "$path:$line: bit takes an index and a voltage"
                }
                lassign $values index volts
                if {![regexp {^(0|[1-9][0-9]?)$} $index] || $index > 63} {
                    error "$path:$line: bit index '$index' is outside 0 to 63"
                }
                if {[dict exists $bits $index]} {
                    error "$path:$line: bit $index given twice"
                }
                dict set bits $index [parse_number $volts "$path:$line: bit $index"]
            }
            default {
                error "$path:$line: unknown key '$key'"
            }
        }
    }

    foreach key {range iin iref vddd} {
        if {![dict exists $scalars $key]} {
            error "$path: key $key is missing"
        }
    }
    if {[dict size $bits] != 64} {
        error "$path: [dict size $bits] bit lines, 64 expected"
    }
    return [list $scalars $bits]
}

# Weighted bitstream mean of a dc.txt and the mean that its pin currents ask for.
proc dc_means {path} {
    lassign [read_dc $path] scalars bits

    # SCALARS
    set range [dict get $scalars range]
    if {$range ni {0 1}} {
        error "$path: range '$range' is neither 0 nor 1"
    }
    set ratio [expr {$range == 1 ? 10 : 1}]
    set iin [parse_number [dict get $scalars iin] "$path: iin"]
    set iref [parse_number [dict get $scalars iref] "$path: iref"]
    set vddd [parse_number [dict get $scalars vddd] "$path: vddd"]
    if {$iref <= 0} {
        error "$path: iref $iref A is not positive"
    }

    # At zero input the source resistance draws a few tens of pA out of the pin.
    # Anything beyond 0.1 % of full scale points at a reversed current probe.
    if {$iin < -1e-3 * $ratio * $iref} {
        error "$path: iin $iin A flows out of the pin"
    }
    if {$vddd <= 0} {
        error "$path: vddd $vddd V is not positive"
    }

    # BITSTREAM
    set levels {}
    for {set index 0} {$index < 64} {incr index} {
        set volts [dict get $bits $index]
        if {[catch {logic_level $volts $vddd} level]} {
            error "$path: bit $index: $level"
        }
        lappend levels $level
    }
    set mean [weighted_mean $levels [triangle_weights 64]]
    set expected [expr {$iin / ($ratio * $iref)}]
    return [list $mean $expected]
}

proc main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: dcmeasure.tcl ?dc.txt?"
    }
    lassign [dc_means [input_path $arguments 0 dc.txt]] mean expected
    set error_pct [expr {100.0 * abs($mean - $expected)}]

    puts [figure_line bs_mean $mean]
    puts [figure_line expected_mean $expected]
    puts [figure_line err_pct $error_pct]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "dcmeasure: $message"
        exit 1
    }
}
