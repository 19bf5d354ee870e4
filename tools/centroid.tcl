source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Point symmetry puts every unit's centroid at the array centre, and the 5 nm
# grid leaves no rounding. Moving one half of a switched unit by a single
# column (about 22 um) moves the mean of the ten input units by 1.1 um, so
# 0.5 um catches the smallest placement slip.
set bound_um 0.5

# The sky130A technology has a lambda of 10 nm; magscale divides it further.
set lambda_um 0.01

# Instance names give the group, unit and half: n10a is half a of N unit 10,
# nc10a its cascode, p0b half b of the DAC input unit. Dummies begin with d.
set units {n {0 1 2 3 4 5 6 7 8 9 10} nc {0 1 2 3 4 5 6 7 8 9 10} p {0 1 2 3} pc {0 1}}

# READING THE CELL

proc read_placement {path} {
    global lambda_um units
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic cell"
    }
    set scale $lambda_um
    set technology ""
    set centres [dict create]
    set instance ""
    set number 0
    foreach text $lines {
        incr number
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} $text]
        switch -- [lindex $fields 0] {
            tech {
                set technology [lindex $fields 1]
            }
            magscale {
                if {[llength $fields] != 3} {
                    error "$where: magscale takes two numbers"
                }
                set scale [expr {$lambda_um * [parse_number [lindex $fields 1] "$where: magscale"] \
                    / [parse_number [lindex $fields 2] "$where: magscale"]}]
            }
            use {
                if {$instance ne ""} {
                    error "$where: instance [lindex $instance 0] has no box"
                }
                if {[llength $fields] < 3 || [llength $fields] > 4} {
                    error "$where: use takes a cell, an instance name and an optional path"
                }
                set instance [list [lindex $fields 2]]
            }
            array {
                error "$where: arrayed instances are not read"
            }
            transform {
                if {$instance eq "" || [llength $instance] != 1} {
                    error "$where: transform outside an instance"
                }
                if {[llength $fields] != 7} {
                    error "$where: transform takes six numbers"
                }
                set matrix {}
                foreach field [lrange $fields 1 end] {
                    lappend matrix [parse_number $field "$where: transform"]
                }
                lappend instance $matrix
            }
            box {
                if {$instance eq ""} {
                    continue
                }
                if {[llength $instance] != 2} {
                    error "$where: box before the transform of [lindex $instance 0]"
                }
                if {[llength $fields] != 5} {
                    error "$where: box takes four numbers"
                }
                set corners {}
                foreach field [lrange $fields 1 end] {
                    lappend corners [parse_number $field "$where: box"]
                }
                lassign $corners x1 y1 x2 y2
                set x [expr {($x1 + $x2) / 2.0}]
                set y [expr {($y1 + $y2) / 2.0}]
                lassign [lindex $instance 1] a b c d e f
                set name [lindex $instance 0]
                if {[dict exists $centres $name]} {
                    error "$where: instance $name appears twice"
                }
                dict set centres $name [list \
                    [expr {($a * $x + $b * $y + $c) * $scale}] \
                    [expr {($d * $x + $e * $y + $f) * $scale}]]
                set instance ""
            }
        }
    }
    if {$instance ne ""} {
        error "$path: instance [lindex $instance 0] has no box"
    }
    if {$technology ne "sky130A"} {
        error "$path: technology '$technology' is not sky130A"
    }

    # halves by group and unit
    set halves [dict create]
    dict for {name centre} $centres {
        if {[string index $name 0] eq "d"} {
            continue
        }
        if {![regexp {^(n|nc|p|pc)(0|[1-9][0-9]*)([ab])$} $name -> group unit half]
                || $unit ni [dict get $units $group]} {
            error "$path: instance name $name is not a unit half"
        }
        dict set halves $group $unit $half $centre
    }
    dict for {group numbers} $units {
        foreach unit $numbers {
            if {![dict exists $halves $group $unit]} {
                error "$path: unit $group$unit is missing"
            }
            foreach half {a b} {
                if {![dict exists $halves $group $unit $half]} {
                    error "$path: unit $group$unit has no half $half"
                }
            }
        }
    }
    return $halves
}

# CENTROIDS

proc mean_point {points} {
    set x 0.0
    set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    set count [llength $points]
    return [list [expr {$x / $count}] [expr {$y / $count}]]
}

proc unit_centroid {halves group unit} {
    return [mean_point [list [dict get $halves $group $unit a] [dict get $halves $group $unit b]]]
}

proc distance {first second} {
    return [expr {hypot([lindex $first 0] - [lindex $second 0], [lindex $first 1] - [lindex $second 1])}]
}

# Largest distance between any two of the points
proc spread {points} {
    set largest 0.0
    foreach first $points {
        foreach second $points {
            set largest [expr {max($largest, [distance $first $second])}]
        }
    }
    return $largest
}

proc point_text {point} {
    return [format "%.3f %.3f" {*}$point]
}

proc main {arguments} {
    global bound_um
    if {[llength $arguments] != 1} {
        error "usage: centroid.tcl CELL.mag"
    }
    set halves [read_placement [lindex $arguments 0]]

    # range mirror: output, low-range unit and the mean of the ten input units
    set output [unit_centroid $halves n 10]
    set low [unit_centroid $halves n 0]
    set inputs {}
    for {set unit 0} {$unit <= 9} {incr unit} {
        lappend inputs [unit_centroid $halves n $unit]
    }
    set inputs [mean_point $inputs]
    set n_spread [spread [list $output $low $inputs]]

    # DAC: input and output units
    set dac_input [unit_centroid $halves p 0]
    set dac_output [unit_centroid $halves p 1]
    set p_spread [distance $dac_input $dac_output]

    puts "range mirror centroids (um): output [point_text $output], low range [point_text $low], inputs [point_text $inputs]"
    puts "DAC centroids (um): input [point_text $dac_input], output [point_text $dac_output]"
    puts [figure_line n_spread_um $n_spread]
    puts [figure_line p_spread_um $p_spread]

    set failures {}
    if {$n_spread > $bound_um} {
        lappend failures [format "range mirror units %.3f um apart" $n_spread]
    }
    if {$p_spread > $bound_um} {
        lappend failures [format "DAC units %.3f um apart" $p_spread]
    }
    if {[llength $failures] > 0} {
        error "common centroid lost: [join $failures {, }], over the $bound_um um bound"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "centroid: $message"
    exit 1
}
