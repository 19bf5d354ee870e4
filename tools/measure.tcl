# NUMBERS

# Numbers are read through scan, because expr takes a leading zero as octal and
# accepts NaN, Inf and hexadecimal.
proc parse_number {text what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    set value [scan $text %g]
    if {abs($value) > 1.7976931348623157e308} {
        error "$what: '$text' is out of range"
    }
    return $value
}

proc is_nonfinite_word {text} {
    return [regexp -nocase {^[+-]?(nan|inf|infinity)$} $text]
}

# INPUT FILES

proc input_path {arguments position file_name} {
    if {[llength $arguments] > $position} {
        return [lindex $arguments $position]
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set and no input file was given"
    }
    return [file join $::env(SIGNOFF_DIR) $file_name]
}

proc read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Records are {line key values}, with blank and comment lines dropped.
proc read_key_values {path} {
    set records {}
    set line 0
    foreach text [read_lines $path] {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        lappend records [list $line [lindex $fields 0] [lrange $fields 1 end]]
    }
    return $records
}

# Sets KEY once, in the dict that VARIABLE names, from a key line that holds one value.
proc take_scalar {variable key values where} {
    upvar 1 $variable scalars
    if {[dict exists $scalars $key]} {
        error "$where: $key given twice"
    }
    if {[llength $values] != 1} {
        error "$where: $key takes exactly one value"
    }
    dict set scalars $key [lindex $values 0]
}

# WEIGHTED MEAN

proc triangle_weights {count} {
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        lappend weights [expr {min($k + 1, $count - $k)}]
    }
    return $weights
}

proc weighted_mean {values weights} {
    if {[llength $values] != [llength $weights]} {
        error "weighted mean: [llength $values] values against [llength $weights] weights"
    }
    set total 0.0
    set weight_sum 0.0
    foreach value $values weight $weights {
        set total [expr {$total + $weight * $value}]
        set weight_sum [expr {$weight_sum + $weight}]
    }
    if {$weight_sum <= 0} {
        error "weighted mean: weights sum to $weight_sum"
    }
    return [expr {$total / $weight_sum}]
}

proc logic_level {volts supply} {
    if {$volts > 0.9 * $supply} {
        return 1
    }
    if {$volts < 0.1 * $supply} {
        return 0
    }
    error "level $volts V is undecided against a $supply V supply"
}

# WORST CASE

# On equal magnitudes the negative value is returned, so that the answer does
# not depend on the order of the list.
proc worst {values} {
    if {[llength $values] == 0} {
        error "worst: empty list"
    }
    set chosen {}
    foreach text $values {
        set value [parse_number $text "worst"]
        if {$chosen eq {}
                || abs($value) > abs($chosen)
                || (abs($value) == abs($chosen) && $value < $chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

proc lowest {values} {
    if {[llength $values] == 0} {
        error "lowest: empty list"
    }
    set chosen {}
    foreach text $values {
        set value [parse_number $text "lowest"]
        if {$chosen eq {} || $value < $chosen} {
            set chosen $value
        }
    }
    return $chosen
}

# NOISE SUMMATION

# Returns a dict of name to value text. Lines without '=' are headers.
proc read_noise_totals {path} {
    set totals [dict create]
    set line 0
    foreach text [read_lines $path] {
        incr line
        if {[string first = $text] < 0} {
            continue
        }
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $text -> name value]} {
            error "$path:$line: cannot parse '[string trim $text]'"
        }
        if {![is_nonfinite_word $value]} {
            parse_number $value "$path:$line: $name"
        }
        if {[dict exists $totals $name]} {
            error "$path:$line: $name given twice"
        }
        dict set totals $name $value
    }
    return $totals
}

# A name whose parent is also present is a sub-term (.id, .1overf, .rd and so
# on) of that device, not a device total.
proc device_totals {totals} {
    set prefix onoise_total.
    set devices [dict create]
    dict for {name value} $totals {
        if {![string match $prefix* $name]} {
            continue
        }
        set device [string range $name [string length $prefix] end]
        set parent [string range $name 0 [string last . $name]-1]
        if {[string first . $device] >= 0 && [dict exists $totals $parent]} {
            continue
        }
        dict set devices $device $value
    }
    return $devices
}

# Returns a list of {group patterns} in file order.
proc read_noise_groups {path} {
    set groups {}
    set names {}
    foreach record [read_key_values $path] {
        lassign $record line group patterns
        if {![regexp {^[A-Za-z0-9_]+$} $group]} {
            error "$path:$line: group name '$group' is not a plain word"
        }
        if {[llength $patterns] == 0} {
            error "$path:$line: group $group has no device pattern"
        }
        if {$group in $names} {
            error "$path:$line: group $group given twice"
        }
        lappend names $group
        lappend groups [list $group $patterns]
    }
    if {[llength $groups] == 0} {
        error "$path: no groups"
    }
    return $groups
}

proc matches_any {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# Returns a list of {group sum} in A^2. Devices are summed in sorted order so
# that the result does not depend on the order of the input lines. A listed
# device with a negative or NaN total is refused, because the kit gives a
# fully-on nfet_g5v0d10v5 switch negative thermal noise.
proc noise_sum {devices groups} {
    set owner [dict create]
    set sums {}
    foreach entry $groups {
        lassign $entry group patterns
        set total 0.0
        set count 0
        foreach device [lsort [dict keys $devices]] {
            if {![matches_any $device $patterns]} {
                continue
            }
            if {[dict exists $owner $device]} {
                error "device $device is in both group [dict get $owner $device] and group $group"
            }
            dict set owner $device $group
            set text [dict get $devices $device]
            if {[is_nonfinite_word $text]} {
                error "device $device in group $group has a noise total of $text"
            }
            set value [parse_number $text "device $device"]
            if {$value < 0} {
                error "device $device in group $group has a negative noise total ($text)"
            }
            set total [expr {$total + $value}]
            incr count
        }
        if {$count == 0} {
            error "group $group matches no device"
        }
        lappend sums [list $group $total]
    }
    return $sums
}

# OUTPUT

proc figure_line {name value} {
    return [format "%s = %.9g" $name $value]
}
