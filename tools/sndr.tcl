source [file join [file dirname [file normalize [info script]]] measure.tcl]

# STREAM FILE
#
#   rate 2e6                    clock rate, Hz
#   tone 2044.677734375         test tone, Hz, on a bin of the transform
#   band 7812.5                 band edge, Hz
#   count 131072                number of values, a power of two
#   bits 0110...                values as 0 and 1, any number of lines
#   samples 0.25 -0.5 ...       or real values, any number of lines
#
# Each key is given exactly once. A file holds bits lines or samples lines,
# never both, and the values are read in file order. Lines starting with '#'
# are comments. Full scale is a sine from 0 to 1, so a bitstream is read as it
# stands and a -6 dBFS tone has an amplitude of 0.25.
#
# The tone must fall within 1e-6 of a bin (rate/count apart), so it is written
# with all its digits: bin 134 of 131072 at 2 MHz is 2044.677734375 Hz.

proc read_stream {path} {
    set keys [dict create]
    set kind {}
    set chunks {}
    foreach record [read_key_values $path] {
        lassign $record line key values
        switch -- $key {
            rate - tone - band - count {
                take_scalar keys $key $values "$path:$line"
            }
            bits {
                if {$kind eq "samples"} {
                    error "$path:$line: bits lines in a file of samples"
                }
                set kind bits
                if {[llength $values] != 1} {
                    error "$path:$line: bits takes one run of 0 and 1"
                }
                set run [lindex $values 0]
                if {![regexp {^[01]+$} $run]} {
                    set position [regexp -inline -indices {[^01]} $run]
                    set stray [string index $run [lindex $position 0 0]]
                    error "$path:$line: '$stray' in a bits line"
                }
                lappend chunks [split $run {}]
            }
            samples {
                if {$kind eq "bits"} {
                    error "$path:$line: samples lines in a file of bits"
                }
                set kind samples
                if {[llength $values] == 0} {
                    error "$path:$line: samples line without values"
                }
                set chunk {}
                foreach text $values {
                    lappend chunk [parse_number $text "$path:$line: sample"]
                }
                lappend chunks $chunk
            }
            default {
                error "$path:$line: unknown key '$key'"
            }
        }
    }

    foreach key {rate tone band count} {
        if {![dict exists $keys $key]} {
            error "$path: key $key is missing"
        }
    }
    if {$kind eq {}} {
        error "$path: no bits or samples lines"
    }

    set text [dict get $keys count]
    if {![regexp {^[1-9][0-9]*$} $text] || [string length $text] > 9} {
        error "$path: count '$text' is not a positive whole number"
    }
    set count [scan $text %d]
    set values [concat {*}$chunks]
    if {[llength $values] != $count} {
        error "$path: count $count, but [llength $values] $kind read"
    }

    set stream [dict create count $count values $values]
    foreach key {rate tone band} {
        set value [parse_number [dict get $keys $key] "$path: $key"]
        if {$value <= 0} {
            error "$path: $key $value is not positive"
        }
        dict set stream $key $value
    }
    return $stream
}

# TRANSFORM

# Writes a stream file of bits, 64 to a line, with SOURCE in its comment line.
proc write_stream {path source rate tone band bits} {
    set lines [list "# written by $source" [format "rate %.10g" $rate] [format "tone %.10f" $tone] \
        "band $band" "count [llength $bits]"]
    for {set k 0} {$k < [llength $bits]} {incr k 64} {
        lappend lines "bits [join [lrange $bits $k [expr {$k + 63}]] {}]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc is_power_of_two {count} {
    return [expr {$count >= 2 && ($count & ($count - 1)) == 0}]
}

proc bit_reversed_order {count} {
    set order {0}
    for {set size 1} {$size < $count} {incr size $size} {
        set order [concat [lmap index $order {expr {2 * $index}}] \
            [lmap index $order {expr {2 * $index + 1}}]]
    }
    return $order
}

# Radix-2, decimation in time, forward (exp -j). Returns {real imaginary}.
proc fft {real imaginary} {
    set count [llength $real]
    if {![is_power_of_two $count]} {
        error "FFT length $count is not a power of two"
    }
    if {[llength $imaginary] != $count} {
        error "FFT: $count real against [llength $imaginary] imaginary parts"
    }

    set order [bit_reversed_order $count]
    set re [lmap index $order {expr {double([lindex $real $index])}}]
    set im [lmap index $order {expr {double([lindex $imaginary $index])}}]

    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        set angle [expr {2.0 * acos(-1) * $k / $count}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {-sin($angle)}]
    }

    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set wr [lindex $cosines [expr {$offset * $stride}]]
            set wi [lindex $sines [expr {$offset * $stride}]]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Bins 0 to last of the transform of a real sequence, as {real imaginary}.
# The even and odd values go through one complex FFT of half the length,
# which halves the run time.
proc real_fft {values last} {
    set count [llength $values]
    if {![is_power_of_two $count] || $count < 4} {
        error "FFT length $count is not a power of two of at least 4"
    }
    if {$last < 0 || $last > $count / 2} {
        error "FFT: bin $last is outside 0 to [expr {$count / 2}]"
    }
    set even {}
    set odd {}
    foreach {first second} $values {
        lappend even $first
        lappend odd $second
    }
    lassign [fft $even $odd] zr zi

    set half [expr {$count / 2}]
    set re {}
    set im {}
    for {set k 0} {$k <= $last} {incr k} {
        set mirror [expr {($half - $k) % $half}]
        set index [expr {$k % $half}]
        set ar [lindex $zr $index]
        set ai [lindex $zi $index]
        set cr [lindex $zr $mirror]
        set ci [expr {-[lindex $zi $mirror]}]
        set er [expr {0.5 * ($ar + $cr)}]
        set ei [expr {0.5 * ($ai + $ci)}]
        set odd_r [expr {0.5 * ($ai - $ci)}]
        set odd_i [expr {-0.5 * ($ar - $cr)}]
        set angle [expr {2.0 * acos(-1) * $k / $count}]
        set wr [expr {cos($angle)}]
        set wi [expr {-sin($angle)}]
        lappend re [expr {$er + $wr * $odd_r - $wi * $odd_i}]
        lappend im [expr {$ei + $wr * $odd_i + $wi * $odd_r}]
    }
    return [list $re $im]
}

# Cosine terms and main-lobe half width (bins) of each window, DFT-even.
# Blackman-Harris (4 terms) falls to exact zeros 4 bins either side of a
# coherent tone. Hann falls to zeros 2 bins either side, for records too
# short to keep a 2 kHz tone 4 bins clear of DC.
set window_kinds {
    blackman_harris {terms {0.35875 0.48829 0.14128 0.01168} lobe 4}
    hann {terms {0.5 0.5 0.0 0.0} lobe 1}
}

proc window_kind {kind key} {
    global window_kinds
    if {![dict exists $window_kinds $kind]} {
        error "unknown window '$kind'"
    }
    return [dict get $window_kinds $kind $key]
}

proc window {count {kind blackman_harris}} {
    lassign [window_kind $kind terms] a0 a1 a2 a3
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * acos(-1) * $n / $count}]
        lappend weights [expr {$a0 - $a1 * cos($angle) + $a2 * cos(2 * $angle) - $a3 * cos(3 * $angle)}]
    }
    return $weights
}

# SPECTRUM AND SNDR

# Returns a dict with the bins of the tone and the band edge, the SNDR, the
# tone level and the level of every bin from 0 to last in dBFS.
# The tone, its harmonics and DC each take the window's main lobe: 4 bins
# either side with Blackman-Harris, 1 with Hann (KIND as for window).
proc analyse {stream {last 0} {kind blackman_harris}} {
    set lobe [window_kind $kind lobe]
    dict with stream {}
    if {![is_power_of_two $count]} {
        error "count $count is not a power of two"
    }
    if {[llength $values] != $count} {
        error "count $count against [llength $values] values"
    }
    if {$band >= $rate / 2} {
        error "band edge [format %g $band] Hz is at or above half the rate ([format %g $rate] Hz)"
    }
    if {$band <= $tone} {
        error "band edge [format %g $band] Hz is at or below the tone [format %g $tone] Hz (swapped band edge)"
    }
    set position [expr {$tone * $count / $rate}]
    set tone_bin [expr {round($position)}]
    if {abs($position - $tone_bin) > 1e-6} {
        error "tone misses its bin: [format %.10g $tone] Hz is bin [format %.6f $position] of $count at [format %g $rate] Hz"
    }
    set band_bin [expr {int(floor($band * $count / $rate + 1e-9))}]
    if {$tone_bin - $lobe <= $lobe} {
        error "tone bin $tone_bin is within the window lobe of DC"
    }
    if {$tone_bin + $lobe > $band_bin} {
        error "tone bin $tone_bin is within $lobe bins of the band edge (bin $band_bin)"
    }
    set last [expr {min(max($last, $band_bin), $count / 2)}]

    # WINDOWED TRANSFORM
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set weights [window $count $kind]
    set windowed [lmap value $values weight $weights {expr {($value - $mean) * $weight}}]
    lassign [real_fft $windowed $last] re im
    set powers [lmap r $re i $im {expr {$r * $r + $i * $i}}]

    # BAND SUMS
    # Bins 1 to 4 hold the DC lobe and are left out. The signal takes the tone
    # bin and 4 bins either side, the rest of the band is noise and distortion.
    set signal 0.0
    set noise 0.0
    for {set k [expr {$lobe + 1}]} {$k <= $band_bin} {incr k} {
        set power [lindex $powers $k]
        if {abs($k - $tone_bin) <= $lobe} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {!($signal > 0)} {
        error "no power at the tone"
    }
    if {!($noise > 0)} {
        error "no noise in the band, so the SNDR is undefined"
    }

    # FULL SCALE
    # A full-scale sine (amplitude 0.5) gives a peak bin of 0.25 times the
    # window sum and a lobe power of count/16 times the window square sum.
    set window_sum [tcl::mathop::+ 0.0 {*}$weights]
    set square_sum 0.0
    foreach weight $weights {
        set square_sum [expr {$square_sum + $weight * $weight}]
    }
    set peak_scale [expr {pow(0.25 * $window_sum, 2)}]
    set lobe_scale [expr {$count * $square_sum / 16.0}]

    # Bins without any power (DC after the mean is taken off) are shown at
    # -300 dBFS, because the logarithm of zero is undefined.
    set levels {}
    foreach power $powers {
        lappend levels [expr {$power > 0 ? 10.0 * log10($power / $peak_scale) : -300.0}]
    }
    # HARMONICS
    # The second and third harmonic, each over the same lobe about its bin, against the
    # signal. A harmonic whose lobe passes the transform's last bin gets no figure.
    set harmonics {}
    foreach order {2 3} {
        set centre [expr {$order * $tone_bin}]
        if {$centre + $lobe >= [llength $powers]} {
            continue
        }
        set power 0.0
        for {set k [expr {$centre - $lobe}]} {$k <= $centre + $lobe} {incr k} {
            set power [expr {$power + [lindex $powers $k]}]
        }
        dict set harmonics hd${order}_dbc \
            [expr {$power > 0 ? 10.0 * log10($power / $signal) : -300.0}]
    }

    return [dict merge $harmonics [dict create tone_bin $tone_bin band_bin $band_bin \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / $lobe_scale)}] \
        bin_hz [expr {double($rate) / $count}] levels $levels]]
}

proc write_spectrum {path analysis source} {
    set channel [open $path w]
    puts $channel "# written by tools/sndr.tcl"
    puts $channel "# stream $source, sndr_db [format %.2f [dict get $analysis sndr_db]]"
    puts $channel "# frequency_hz level_dbfs"
    set bin_hz [dict get $analysis bin_hz]
    set k 0
    foreach level [dict get $analysis levels] {
        puts $channel [format "%.10g %.3f" [expr {$k * $bin_hz}] $level]
        incr k
    }
    close $channel
}

# The spectrum file runs to 16 times the band edge (125 kHz for the model),
# so that a plot to 100 kHz shows the rise of the shaped noise.
proc stream_sndr {path {spectrum_path {}} {kind blackman_harris}} {
    set stream [read_stream $path]
    set last [expr {int(16 * [dict get $stream band] * [dict get $stream count] / [dict get $stream rate])}]
    if {[catch {analyse $stream $last $kind} analysis]} {
        error "$path: $analysis"
    }
    if {$spectrum_path ne {}} {
        write_spectrum $spectrum_path $analysis $path
    }
    return $analysis
}

# MAIN

proc main {arguments} {
    set usage "usage: sndr.tcl STREAM_FILE ?-spectrum OUT_FILE?"
    set spectrum_path {}
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "-spectrum"} {
        set spectrum_path [lindex $arguments 2]
    } elseif {[llength $arguments] != 1} {
        error $usage
    }
    set path [lindex $arguments 0]
    if {[string index $path 0] eq "-"} {
        error $usage
    }
    set analysis [stream_sndr $path $spectrum_path]
    puts [figure_line sndr_db [dict get $analysis sndr_db]]
    puts [figure_line signal_dbfs [dict get $analysis signal_dbfs]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
