set cases tests/cases

interp create sndr_library
sndr_library eval [list source [file join $project_root tools sndr.tcl]]

proc sndr_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return near
    }
    return "$value, not within $tolerance of $expected"
}

proc sndr_rounded {values} {
    return [lmap value $values {expr {round($value * 1e6) / 1e6}}]
}

# TRANSFORM
# By hand: 1 2 3 4 gives 10, -2+2j, -2, -2-2j.
test sndr_fft_four_points {
    lmap part [sndr_library eval {fft {1 2 3 4} {0 0 0 0}}] {sndr_rounded $part}
} {{10.0 -2.0 -2.0 -2.0} {0.0 2.0 0.0 -2.0}}

# A unit value at n = 1 gives exp(-j 2 pi k / 8), so the sign of the exponent
# shows in the imaginary part.
test sndr_fft_delayed_impulse {
    lmap part [sndr_library eval {fft {0 1 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}}] {sndr_rounded $part}
} {{1.0 0.707107 0.0 -0.707107 -1.0 -0.707107 0.0 0.707107} {0.0 -0.707107 -1.0 -0.707107 0.0 0.707107 1.0 0.707107}}

test sndr_real_fft_direct {
    set values {0.3 -1.2 0.8 2.5 -0.7 0.1 1.9 -2.2 0.4 0.6 -1.5 1.1 0.0 -0.3 2.0 -0.9}
    lassign [sndr_library eval [list real_fft $values 8]] real imaginary
    set worst 0.0
    for {set k 0} {$k <= 8} {incr k} {
        set direct_real 0.0
        set direct_imaginary 0.0
        set n 0
        foreach value $values {
            set angle [expr {2.0 * acos(-1) * $k * $n / 16}]
            set direct_real [expr {$direct_real + $value * cos($angle)}]
            set direct_imaginary [expr {$direct_imaginary - $value * sin($angle)}]
            incr n
        }
        set worst [expr {max($worst, abs([lindex $real $k] - $direct_real),
            abs([lindex $imaginary $k] - $direct_imaginary))}]
    }
    expr {$worst < 1e-12}
} 1
test sndr_fft_length_six {catch {sndr_library eval {fft {1 2 3 4 5 6} {0 0 0 0 0 0}}}} 1
test sndr_real_fft_length_twelve {catch {sndr_library eval {real_fft {1 2 3 4 5 6 7 8 9 10 11 12} 6}}} 1

# WINDOW
test sndr_window_four {sndr_rounded [sndr_library eval {window 4}]} {6e-5 0.21747 1.0 0.21747}

test sndr_window_hann_four {sndr_rounded [sndr_library eval {window 4 hann}]} {0.0 0.5 1.0 0.5}
test sndr_window_unknown {catch {sndr_library eval {window 4 nokind}}} 1

test sndr_analyse_unknown_window {
    catch {sndr_library eval [list analyse [dict create count 4 values {0 1 0 1} rate 2e6 tone 500000 band 7812.5] 0 nokind]}
} 1

# STREAM WRITER
# 70 bits take two bits lines (64 and 6), and the file reads back as it was written.
test sndr_write_stream_round_trip {
    close [file tempfile path]
    set bits [lrepeat 35 1 0]
    sndr_library eval [list write_stream $path tests 2e6 1953.125 7812.5 $bits]
    set stream [sndr_library eval [list read_stream $path]]
    set channel [open $path r]
    set lines [llength [lsearch -all [split [read $channel] \n] {bits *}]]
    close $channel
    file delete $path
    list [dict get $stream count] [expr {[dict get $stream rate] == 2e6}] [dict get $stream tone] $lines \
        [expr {[dict get $stream values] eq $bits}]
} {70 1 1953.125 2 1}

# HARMONICS ON A SHORT RECORD
# A tone of amplitude 0.25 at bin 4 of 4096 with its second harmonic at -60 dBc and its third
# at -70 dBc: the Hann window keeps each to its bin and one either side, so each harmonic
# reads exactly, and the SNDR is that of the two together.
proc sndr_harmonic_stream {} {
    set values {}
    for {set i 0} {$i < 4096} {incr i} {
        set phase [expr {2.0 * acos(-1) * 4 * $i / 4096}]
        lappend values [expr {0.5 + 0.25 * sin($phase) + 0.25e-3 * sin(2 * $phase + 0.3)
            + 0.25 * pow(10, -3.5) * sin(3 * $phase + 1.1)}]
    }
    return [dict create count 4096 values $values rate 2e6 tone 1953.125 band 7812.5]
}
test sndr_hann_harmonics {
    set analysis [sndr_library eval [list analyse [sndr_harmonic_stream] 256 hann]]
    list [sndr_near [dict get $analysis hd2_dbc] -60 1e-6] \
        [sndr_near [dict get $analysis hd3_dbc] -70 1e-6] \
        [sndr_near [dict get $analysis sndr_db] [expr {-10 * log10(1e-6 + 1e-7)}] 1e-6]
} {near near near}
test sndr_short_record_refused_by_blackman_harris {
    catch {sndr_library eval [list analyse [sndr_harmonic_stream] 256]}
} 1
test sndr_unknown_window_kind {
    catch {sndr_library eval [list analyse [sndr_harmonic_stream] 256 nokind]}
} 1

# KNOWN SNDR
# A sine of amplitude 0.25 at bin 101 of 2048, and pseudo-noise made of tones 9
# bins apart with pseudo-random amplitudes and phases up to bin 1020. No two
# window lobes touch, and every noise lobe lies wholly inside the noise bins or
# wholly above the band edge, so the measured noise is exactly the power of the
# noise tones inside the band.
proc sndr_comb {} {
    set count 2048
    set pi [expr {acos(-1)}]
    set seed 12345
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {0.5 + 0.25 * cos(2 * $pi * 101 * $n / $count + 0.7)}]
    }
    set tones {}
    for {set bin 10} {$bin <= 1020} {incr bin 9} {
        if {$bin + 3 >= 97 && $bin - 3 <= 105} {
            continue
        }
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set amplitude [expr {1e-3 * (0.5 + double($seed) / 2147483648)}]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set phase [expr {2 * $pi * double($seed) / 2147483648}]
        lappend tones [list $bin $amplitude]
        set n 0
        set values [lmap value $values {
            set angle [expr {2 * $pi * (($bin * $n) % $count) / $count + $phase}]
            incr n
            expr {$value + $amplitude * cos($angle)}
        }]
    }
    return [list $values $tones]
}

proc sndr_comb_expected {tones band_bin} {
    set noise 0.0
    foreach tone $tones {
        lassign $tone bin amplitude
        if {$bin + 3 <= $band_bin} {
            set noise [expr {$noise + $amplitude * $amplitude / 2}]
        } elseif {$bin - 3 <= $band_bin} {
            error "noise tone at bin $bin straddles the band edge"
        }
    }
    return [expr {10 * log10(0.25 * 0.25 / 2 / $noise)}]
}

lassign [sndr_comb] sndr_comb_values sndr_comb_tones

test sndr_comb_band_600 {
    set stream [dict create rate 2048.0 tone 101.0 band 600.0 count 2048 values $sndr_comb_values]
    set measured [dict get [sndr_library eval [list analyse $stream]] sndr_db]
    sndr_near $measured [sndr_comb_expected $sndr_comb_tones 600] 0.01
} near
test sndr_comb_band_302 {
    set stream [dict create rate 2048.0 tone 101.0 band 302.0 count 2048 values $sndr_comb_values]
    set measured [dict get [sndr_library eval [list analyse $stream]] sndr_db]
    sndr_near $measured [sndr_comb_expected $sndr_comb_tones 302] 0.01
} near
test sndr_comb_level {
    set stream [dict create rate 2048.0 tone 101.0 band 600.0 count 2048 values $sndr_comb_values]
    sndr_near [dict get [sndr_library eval [list analyse $stream]] signal_dbfs] -6.0206 0.01
} near

# The square wave of period 32 has odd harmonics of sin(pi/32)/sin(k pi/32)
# times the fundamental. Harmonics 3 and 5 are inside the 200 Hz band and 7 is
# above it. The fundamental is 4/(32 sin(pi/32)) of full scale.
test sndr_square_bits {
    set ratio3 [expr {sin(acos(-1) / 32) / sin(3 * acos(-1) / 32)}]
    set ratio5 [expr {sin(acos(-1) / 32) / sin(5 * acos(-1) / 32)}]
    set expected [expr {-10 * log10($ratio3 * $ratio3 + $ratio5 * $ratio5)}]
    sndr_near [figure [run sndr $cases/sndr_square.txt] sndr_db] $expected 0.01
} near
test sndr_square_level {
    set expected [expr {20 * log10(4 / (32 * sin(acos(-1) / 32)))}]
    sndr_near [figure [run sndr $cases/sndr_square.txt] signal_dbfs] $expected 0.01
} near

# A 0.25 sine at bin 16, 0.025 at bin 40 inside the band and 0.1 at bin 90
# above it.
test sndr_samples {figure [run sndr $cases/sndr_samples.txt] sndr_db} 20
test sndr_samples_level {sndr_near [figure [run sndr $cases/sndr_samples.txt] signal_dbfs] -6.0206 0.01} near
test sndr_figure_names {figure_names [run sndr $cases/sndr_small.txt]} {sndr_db signal_dbfs}
test sndr_library_call {
    sndr_library eval {dict get [stream_sndr tests/cases/sndr_samples.txt] sndr_db}
} 20
test sndr_source_quiet {
    interp create sndr_quiet
    sndr_quiet eval {set argv0 tests/run.tcl; set argv {}}
    sndr_quiet eval [list source [file join $project_root tools sndr.tcl]]
    set defined [sndr_quiet eval {llength [info procs stream_sndr]}]
    interp delete sndr_quiet
    set defined
} 1

# SPECTRUM FILE
proc sndr_spectrum {stream_path} {
    set output [file tempfile spectrum_path]
    close $output
    set result [run sndr $stream_path -spectrum $spectrum_path]
    if {[dict get $result status] != 0} {
        file delete $spectrum_path
        error [dict get $result stderr]
    }
    set channel [open $spectrum_path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    file delete $spectrum_path
    return $lines
}

test sndr_spectrum_first_line {lindex [sndr_spectrum $cases/sndr_square.txt] 0} {# written by tools/sndr.tcl}
test sndr_spectrum_peak {
    set peak {}
    foreach line [sndr_spectrum $cases/sndr_square.txt] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        lassign $line frequency level
        if {$peak eq {} || $level > [lindex $peak 1]} {
            set peak [list $frequency $level]
        }
    }
    list [lindex $peak 0] [sndr_near [lindex $peak 1] [expr {20 * log10(4 / (32 * sin(acos(-1) / 32)))}] 0.01]
} {32 near}
test sndr_spectrum_last_row {lindex [lindex [sndr_spectrum $cases/sndr_square.txt] end] 0} 512
test sndr_spectrum_no_option {refusal [run sndr $cases/sndr_square.txt -spectrum]} refused

# REFUSED INPUTS
test sndr_tone_off_bin {refusal [run sndr $cases/sndr_tone_off_bin.txt]} refused
test sndr_tone_off_bin_message {
    string match "*tone misses its bin*" [dict get [run sndr $cases/sndr_tone_off_bin.txt] stderr]
} 1
test sndr_swapped_band {refusal [run sndr $cases/sndr_swapped_band.txt]} refused
test sndr_swapped_band_message {
    string match "*swapped band edge*" [dict get [run sndr $cases/sndr_swapped_band.txt] stderr]
} 1
test sndr_band_at_half_rate {refusal [run sndr $cases/sndr_band_at_half_rate.txt]} refused
test sndr_missing_file {refusal [run sndr $cases/sndr_absent.txt]} refused
test sndr_no_argument {refusal [run sndr]} refused
test sndr_empty {refusal [run sndr $cases/sndr_empty.txt]} refused
test sndr_comments_only {refusal [run sndr $cases/sndr_comments_only.txt]} refused
test sndr_garbled {refusal [run sndr $cases/sndr_garbled.txt]} refused
test sndr_stray_bit {refusal [run sndr $cases/sndr_stray_bit.txt]} refused
test sndr_stray_bit_message {
    string match "*:6: '2' in a bits line" [dict get [run sndr $cases/sndr_stray_bit.txt] stderr]
} 1
test sndr_short_count {refusal [run sndr $cases/sndr_short_count.txt]} refused
test sndr_long_count {refusal [run sndr $cases/sndr_long_count.txt]} refused
test sndr_count_48 {refusal [run sndr $cases/sndr_count_48.txt]} refused
test sndr_missing_key {refusal [run sndr $cases/sndr_missing_key.txt]} refused
test sndr_duplicate_key {refusal [run sndr $cases/sndr_duplicate_key.txt]} refused
test sndr_unknown_key {refusal [run sndr $cases/sndr_unknown_key.txt]} refused
test sndr_mixed {refusal [run sndr $cases/sndr_mixed.txt]} refused
test sndr_no_values {refusal [run sndr $cases/sndr_no_values.txt]} refused
test sndr_nan {refusal [run sndr $cases/sndr_nan.txt]} refused
test sndr_inf {refusal [run sndr $cases/sndr_inf.txt]} refused
test sndr_constant {refusal [run sndr $cases/sndr_constant.txt]} refused
