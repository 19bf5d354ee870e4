# SIZES (um)
set n_mirror_w 24     ;# half of the W=48 L=20 range mirror unit
set n_mirror_l 20
set n_cascode_w 2.4   ;# half of the W=4.8 L=2 range mirror cascode
set n_cascode_l 2
set p_mirror_w 48     ;# half of the W=96 L=20 DAC unit
set p_mirror_l 20
set p_cascode_w 80    ;# half of the W=160 L=1 DAC cascode
set p_cascode_l 1
set p_bias_w 48       ;# half of the W=96 bias tap
set p_dac2_w 4        ;# half of the W=8 DAC2 tap
set p_tap_l 20

# PLACEMENT
# Bottom N row from left to right. The top row holds the b halves with every
# position turned about the array centre, so each unit has its centroid there.
set n_bottom_row {dummy n8a n6a n4a n2a n0a n10a n1a n3a n5a n7a n9a dummy}
set n_top_row    {dummy n9b n7b n5b n3b n1b n10b n0b n2b n4b n6b n8b dummy}
# P row from left to right, mirrored about its centre; p3a and p3b share the
# middle column.
set p_row {dummy p2a p0a p1a p3 p1b p0b p2b dummy}

# Nets of each unit: mirror drain and gate, then cascode drain, gate and source
set n_nets [dict create 10 {g g nout hc g} 0 {m0 g h h m0} dummy {vss vss vss vss vss}]
for {set k 1} {$k <= 9} {incr k} {
    dict set n_nets $k [list m$k g$k hs hs m$k]
}
# (p2 is the bias tap and p3 the DAC2 tap, both without cascodes).
set p_nets [dict create 0 {pm0 pg iref iref pm0} 1 {pg pg pout pc pg} \
    2 {ib pg} 3 {out2 pg} dummy {vdda vdda}]

# Tracks from the bottom of each channel, and the ports in schematic order
set n_tracks {vss m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 g g1 g2 g3 g4 g5 g6 g7 g8 g9 h hc hs nout}
set p_tracks {out2 ib pout pc iref pm0 pg vdda}
set ports {vss vdda h hc hs g g1 g2 g3 g4 g5 g6 g7 g8 g9 nout iref pc pg pm0 pout ib out2}

# GEOMETRY (um)
set track_pitch 1.0
set track_width 0.4
set strap_width 0.36
set via_size 0.26
set column_gap 1.0        ;# between the guard rings of neighbouring columns
set cascode_gap 1.5       ;# N mirror ring to N cascode poly
set well_gap 2.0          ;# P mirror well to cascode well, beyond the 1.27 rule
set channel_margin 1.0
set middle_gap 4.0        ;# between the two DAC2 tap halves

# Contact offsets of the generator: diffusion contact centre beyond the gate
# edge, gate contact centre beyond the diffusion edge, poly beyond the diffusion.
set diff_contact 0.145
set n_gate_contact 0.275
set p_gate_contact 0.32
set poly_end 0.44

# Strap positions along a device, as fractions of its gate length
set gate_strap -0.35
set ring_strap -0.1
set cascode_offset 0.2

# HELPERS
proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    global strap_width via_size
    square metal1 $x $y $strap_width
    square metal2 $x $y $strap_width
    square via1 $x $y $via_size
}

# Generated cells are shared by every device of the same parameters. Returns
# the cell, the half width and half height of its guard ring centre line, and
# its half width and half height over all layers.
array set devices {}
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load $cell
        set scale [cif scale out]
        set ring [property FIXED_BBOX]
        if {$ring eq ""} {
            set ring {0 0 0 0}
        }
        select top cell
        set extent [box values]
        set devices($key) [list $cell \
            [expr {[lindex $ring 2] * $scale}] [expr {[lindex $ring 3] * $scale}] \
            [expr {[lindex $extent 2] * $scale}] [expr {[lindex $extent 3] * $scale}]]
    }
    return $devices($key)
}

# A placement is a centre and an orientation (0, 180, or h for a flip about
# the vertical axis). Local points and boxes are turned into the top cell.
proc place {placement x y} {
    lassign $placement cx cy orientation
    switch -- $orientation {
        0 {return [list [expr {$cx + $x}] [expr {$cy + $y}]]}
        180 {return [list [expr {$cx - $x}] [expr {$cy - $y}]]}
        h {return [list [expr {$cx - $x}] [expr {$cy + $y}]]}
    }
    error "unknown orientation $orientation"
}

proc local_box {placement layer x1 y1 x2 y2} {
    paint_box $layer {*}[place $placement $x1 $y1] {*}[place $placement $x2 $y2]
}

proc instance {name cell placement} {
    lassign $placement cx cy orientation
    select clear
    getcell $cell $orientation child 0 0 parent [um $cx]um [um $cy]um
    identify $name
    select clear
}

# Terminals wait for the tracks: each is a channel, a net and a point.
set terminals {}
proc terminal {channel net placement x y} {
    global terminals
    lappend terminals [list $channel $net {*}[place $placement $x $y]]
}

# Straps of a column, and of the column turned or flipped beside it, must not
# meet on metal2.
proc check_straps {what offsets} {
    global strap_width
    set sorted [lsort -real [concat $offsets [lmap offset $offsets {expr {-$offset}}]]]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < $strap_width + 0.14} {
            error "$what straps at $left and $right um overlap; check the sizes"
        }
    }
}

proc column_straps {mirror_l cascode_l} {
    global diff_contact gate_strap ring_strap cascode_offset
    set xs [expr {$mirror_l / 2.0 + $diff_contact}]
    set xc [expr {$cascode_offset * $mirror_l}]
    set xcs [expr {$cascode_l / 2.0 + $diff_contact}]
    return [list [expr {-$xs}] [expr {$gate_strap * $mirror_l}] [expr {$ring_strap * $mirror_l}] \
        [expr {$xc - $xcs}] $xc [expr {$xc + $xcs}]]
}
check_straps "N column" [column_straps $n_mirror_l $n_cascode_l]
check_straps "P column" [column_straps $p_mirror_l $p_cascode_l]
check_straps "DAC2 tap" [lrange [column_straps $p_tap_l $p_cascode_l] 0 2]

# DEVICE CELLS
snap internal
set n_mirror [device nfet_g5v0d10v5 w $n_mirror_w l $n_mirror_l viagt 100]
set n_cascode [device nfet_g5v0d10v5 w $n_cascode_w l $n_cascode_l guard 0]
set p_mirror [device pfet_g5v0d10v5 w $p_mirror_w l $p_mirror_l viagb 100]
set p_bias [device pfet_g5v0d10v5 w $p_bias_w l $p_tap_l viagb 100]
set p_dac2 [device pfet_g5v0d10v5 w $p_dac2_w l $p_tap_l viagb 100]
set p_cascode [device pfet_g5v0d10v5 w $p_cascode_w l $p_cascode_l]

load unit_array -silent

# N COLUMN
# Mirror at the local origin with its gate and ring contacts towards the
# channel, cascode between the mirror and the channel.
lassign $n_mirror cell ring_x ring_y
set n_cascode_y [expr {$ring_y + $cascode_gap + $n_cascode_w / 2.0 + $poly_end}]
set n_cascode_x [expr {$cascode_offset * $n_mirror_l}]
set n_column_top [expr {$n_cascode_y + $n_cascode_w / 2.0 + $poly_end + 0.1}]
set n_column_width [expr {2 * [lindex $n_mirror 1] + $column_gap}]

proc n_column {name placement} {
    global n_nets n_mirror n_cascode n_mirror_w n_mirror_l n_cascode_w n_cascode_l
    global n_cascode_x n_cascode_y diff_contact n_gate_contact gate_strap ring_strap
    global dummies
    if {$name eq "dummy"} {
        set unit dummy
        set mirror_name dn[incr dummies(n)]
        set cascode_name dnc$dummies(n)
    } elseif {[regexp {^n([0-9]+)([ab])$} $name -> unit half]} {
        set mirror_name $name
        set cascode_name nc$unit$half
    } else {
        error "unknown N placement $name"
    }
    lassign [dict get $n_nets $unit] drain gate cascode_drain cascode_gate cascode_source
    lassign $n_mirror cell ring_x ring_y
    instance $mirror_name $cell $placement
    set xs [expr {$n_mirror_l / 2.0 + $diff_contact}]
    terminal n $drain $placement [expr {-$xs}] [expr {$n_mirror_w / 2.0 - 1.0}]
    terminal n $gate $placement [expr {$gate_strap * $n_mirror_l}] [expr {$n_mirror_w / 2.0 + $n_gate_contact}]
    terminal n vss $placement [expr {$ring_strap * $n_mirror_l}] $ring_y
    # source to the guard ring in local interconnect
    local_box $placement locali [expr {$xs - 0.085}] -0.5 [expr {$ring_x + 0.085}] 0.5

    lassign $placement cx cy orientation
    set cascode_placement [list {*}[place $placement $n_cascode_x $n_cascode_y] $orientation]
    instance $cascode_name [lindex $n_cascode 0] $cascode_placement
    set xc [expr {$n_cascode_l / 2.0 + $diff_contact}]
    set yd [expr {$n_cascode_w / 2.0 - 0.5}]
    terminal n $cascode_drain $cascode_placement [expr {-$xc}] $yd
    terminal n $cascode_gate $cascode_placement 0 [expr {$n_cascode_w / 2.0 + $n_gate_contact}]
    terminal n $cascode_source $cascode_placement $xc $yd
}

# P COLUMN
# Mirror at the local origin with its gate and ring contacts towards the
# channel below, cascode in its own well below the mirror.
proc p_device {name device w l unit placement} {
    global p_nets diff_contact p_gate_contact gate_strap ring_strap
    lassign [dict get $p_nets $unit] drain gate
    lassign $device cell ring_x ring_y
    instance $name $cell $placement
    set xs [expr {$l / 2.0 + $diff_contact}]
    terminal p $drain $placement [expr {-$xs}] [expr {1.0 - $w / 2.0}]
    terminal p $gate $placement [expr {$gate_strap * $l}] [expr {-$w / 2.0 - $p_gate_contact}]
    terminal p vdda $placement [expr {$ring_strap * $l}] [expr {-$ring_y}]
    local_box $placement locali [expr {$xs - 0.085}] -0.5 [expr {$ring_x + 0.085}] 0.5
}

set p_cascode_x [expr {$cascode_offset * $p_mirror_l}]
set p_cascode_y [expr {-([lindex $p_mirror 4] + $well_gap + [lindex $p_cascode 4])}]
set p_column_bottom [expr {$p_cascode_y - [lindex $p_cascode 4] - 0.1}]

proc p_column {name placement} {
    global p_nets p_mirror p_bias p_dac2 p_cascode p_mirror_w p_mirror_l p_bias_w p_dac2_w
    global p_tap_l p_cascode_w p_cascode_l p_cascode_x p_cascode_y diff_contact p_gate_contact
    global dummies middle_gap
    if {$name eq "dummy"} {
        p_device dp[incr dummies(p)] $p_mirror $p_mirror_w $p_mirror_l dummy $placement
        return
    }
    if {$name eq "p3"} {
        lassign $placement cx cy
        set dy [expr {[lindex $p_dac2 4] + $middle_gap / 2.0}]
        p_device p3a $p_dac2 $p_dac2_w $p_tap_l 3 [list $cx [expr {$cy + $dy}] 0]
        p_device p3b $p_dac2 $p_dac2_w $p_tap_l 3 [list $cx [expr {$cy - $dy}] h]
        return
    }
    if {![regexp {^p([0-9]+)([ab])$} $name -> unit half]} {
        error "unknown P placement $name"
    }
    if {$unit == 2} {
        p_device $name $p_bias $p_bias_w $p_tap_l 2 $placement
        return
    }
    p_device $name $p_mirror $p_mirror_w $p_mirror_l $unit $placement

    # cascode, its well tied to its source through the guard ring
    lassign [dict get $p_nets $unit] drain gate cascode_drain cascode_gate cascode_source
    lassign $placement cx cy orientation
    set cascode_placement [list {*}[place $placement $p_cascode_x $p_cascode_y] $orientation]
    lassign $p_cascode cell ring_x
    instance pc$unit$half $cell $cascode_placement
    set xc [expr {$p_cascode_l / 2.0 + $diff_contact}]
    set yd [expr {0.5 - $p_cascode_w / 2.0}]
    terminal p $cascode_drain $cascode_placement [expr {-$xc}] $yd
    terminal p $cascode_gate $cascode_placement 0 [expr {-$p_cascode_w / 2.0 - $p_gate_contact}]
    terminal p $cascode_source $cascode_placement $xc $yd
    local_box $cascode_placement locali [expr {$xc - 0.085}] -0.5 [expr {$ring_x + 0.085}] 0.5
}

# N ROWS
set n_channel_half [expr {([llength $n_tracks] - 1) * $track_pitch / 2.0 + $channel_margin}]
set n_row_y [expr {-($n_channel_half + $n_column_top)}]
set columns [llength $n_bottom_row]
array set dummies {n 0 p 0}
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {($i - ($columns - 1) / 2.0) * $n_column_width}]
    n_column [lindex $n_bottom_row $i] [list $x $n_row_y 0]
    n_column [lindex $n_top_row $i] [list $x [expr {-$n_row_y}] 180]
}

# P ROW
set p_channel_bottom [expr {-$n_row_y + [lindex $n_mirror 4] + $channel_margin}]
set p_channel_top [expr {$p_channel_bottom + ([llength $p_tracks] - 1) * $track_pitch + 2 * $channel_margin}]
set p_row_y [expr {$p_channel_top - $p_column_bottom}]
set middle [lsearch $p_row p3]
set p_column_width [expr {2 * [lindex $p_mirror 1] + $column_gap}]
set middle_width [expr {2 * [lindex $p_dac2 1] + $column_gap}]
for {set i 0} {$i < [llength $p_row]} {incr i} {
    set offset [expr {abs($i - $middle)}]
    set x 0.0
    if {$offset > 0} {
        set x [expr {($middle_width + $p_column_width) / 2.0 + ($offset - 1) * $p_column_width}]
    }
    set orientation 0
    if {$i > $middle} {
        set orientation h
    } else {
        set x [expr {-$x}]
    }
    p_column [lindex $p_row $i] [list $x $p_row_y $orientation]
}
# one well for every device on VDDA
set well_x [expr {$middle_width / 2.0 + ($middle - 0.5) * $p_column_width + [lindex $p_mirror 3] - [lindex $p_mirror 1]}]
paint_box nwell [expr {-$well_x}] [expr {$p_row_y - [lindex $p_mirror 4]}] $well_x [expr {$p_row_y + [lindex $p_mirror 4]}]

# TRACKS AND STRAPS
set track_y [dict create]
set n_first [expr {-([llength $n_tracks] - 1) * $track_pitch / 2.0}]
foreach net $n_tracks {
    dict set track_y n $net [expr {$n_first + [lsearch $n_tracks $net] * $track_pitch}]
}
set p_first [expr {$p_channel_bottom + $channel_margin}]
foreach net $p_tracks {
    dict set track_y p $net [expr {$p_first + [lsearch $p_tracks $net] * $track_pitch}]
}

set span [dict create]
foreach item $terminals {
    lassign $item channel net x y
    if {![dict exists $track_y $channel $net]} {
        error "net $net has no track in channel $channel"
    }
    set ty [dict get $track_y $channel $net]
    via1 $x $y
    via1 $x $ty
    paint_box metal2 [expr {$x - $strap_width / 2}] $y [expr {$x + $strap_width / 2}] $ty
    set key [list $channel $net]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] low high
        dict set span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# LABELS
set index 0
foreach key [lsort [dict keys $span]] {
    lassign $key channel net
    lassign [dict get $span $key] low high
    set ty [dict get $track_y $channel $net]
    set low [expr {$low - 1.0}]
    paint_box metal1 $low [expr {$ty - $track_width / 2}] [expr {$high + 0.5}] [expr {$ty + $track_width / 2}]
    paint_box metal1 $low [expr {$ty - $track_width / 2}] [expr {$low + 0.4}] [expr {$ty + $track_width / 2}]
    label $net c metal1
    set position [lsearch $ports $net]
    if {$position >= 0} {
        port make [expr {$position + 1}]
    }
}
foreach net $ports {
    if {![dict exists $span [list n $net]] && ![dict exists $span [list p $net]]} {
        error "port $net has no track"
    }
}

# OUTPUT
# Every cell is written to the working directory, which make sets to build/layout.
select top cell
save unit_array
foreach key [array names devices] {
    set cell [lindex $devices($key) 0]
    load $cell
    save $cell
}
load unit_array
gds write unit_array
quit -noprompt
