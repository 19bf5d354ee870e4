source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] sndr.tcl]

set model_root [file dirname [file dirname [file normalize [info script]]]]

# SETTINGS OF THE RUNS
# The clock, the reset timing and the test tone are the transistor benches' and the
# specification's, not circuit figures.
set model_settings {
    vcm         1.30
    period      500e-9
    release     12e-6
    first       12.25e-6
    band        7812.5
    tone_bin    131
    count       131072
    settle      2048
    capacitances {0.1p 10p}
    bench_capacitance 1p
}

# RECORD SETTINGS
# The transistor record's settling clocks, recorded clocks, tone bin, mean and amplitude are
# read from the .param lines of its deck, so that the model runs exactly the same record.
proc record_settings {path} {
    set wanted {settle count tone_bin mean amplitude}
    set settings [dict create]
    set line 0
    foreach text [read_lines $path] {
        incr line
        if {![regexp {^\.param\s+([a-z_]+)\s*=\s*(\S+)\s*$} $text -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {[dict exists $settings $name]} {
            error "$path:$line: .param $name is given twice"
        }
        dict set settings $name [parse_number $value "$path:$line: $name"]
    }
    foreach name $wanted {
        if {![dict exists $settings $name]} {
            error "$path: no .param $name"
        }
    }
    return $settings
}

# BLOCK DECKS
# Each deck is the project's file under model/char with the corner's header, its cells and the
# levels above them in front. The levels are those that the deck instantiates.
set model_decks {
    front      {mirror_array integrator1 integrator2}
    ota        {mirror_array integrator1 integrator2}
    comparator {}
    reset      {mirror_array integrator1 integrator2 urbsigma}
    noise_low  {}
    noise_high {}
    dacq       {}
}

proc model_environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; the model runs as a signoff command bench"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice reads .spiceinit from the folder it starts in: one thread, and the project's root on
# the source path for the decks that include levels by relative path.
proc write_spiceinit {directory} {
    global model_root
    write_file [file join $directory .spiceinit] [join [list \
        "set num_threads=1" \
        "set ng_nomodcheck" \
        "set norefvalue" \
        "set numdgt=10" \
        "set ngbehavior=hsa" \
        "setcs sourcepath = ( \$sourcepath '$model_root' )"] \n]\n
}

# A bench of the project as it stands, less its title line, with whole lines replaced. Each
# line to replace must be found exactly once, so that a changed bench stops the run.
proc bench_body {name replacements} {
    global model_root
    set lines [lrange [read_lines [file join $model_root bench $name.spice]] 1 end]
    dict for {old new} $replacements {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "bench/$name.spice: '$old' found [llength $found] times, once expected"
        }
        lset lines [lindex $found 0] $new
    }
    return $lines
}

proc deck_text {name levels header netlist} {
    global model_root model_settings
    set lines [list "model $name" ".include $header" ".include $netlist"]
    foreach level $levels {
        lappend lines ".include [file join $model_root spice $level.spice]"
    }
    lappend lines ".param vcm=[dict get $model_settings vcm]"
    # The transition charge and the noise are the dacq and noise benches themselves, the
    # noise once in each range at midscale.
    switch -- $name {
        dacq {
            set body [bench_body dacq {}]
        }
        noise_low {
            set body [bench_body noise {{print all > noise_totals.txt} {print all > noise_low.txt}}]
        }
        noise_high {
            set body [bench_body noise {
                {vrange range 0 0} {vrange range 0 {vdd}}
                {isig 0 iin 2.5u ac 1} {isig 0 iin 25u ac 1}
                {print all > noise_totals.txt} {print all > noise_high.txt}
            }]
        }
        default {
            set body [read_lines [file join $model_root model char $name.spice]]
        }
    }
    return [join [concat $lines $body] \n]\n
}

# JOBS
# A job is a shell command run in its folder, with its output in TAG.log.
proc run_job {folder tag command} {
    if {[catch {exec sh -c "cd '$folder' && { $command ; } > $tag.log 2>&1"} message]} {
        error "$tag in $folder failed (see $tag.log): $message"
    }
}

# ngspice exits 0 after most errors in a control block, so its log is read as well.
proc check_spice_log {path} {
    foreach text [read_lines $path] {
        if {[regexp -nocase {^\s*error|no such vector|singular matrix|timestep too small} $text]} {
            error "$path: [string trim $text]"
        }
    }
}

# Runs the decks one after another, each ngspice on one thread. signoff already keeps a worker
# on every core, so decks started side by side here only crowd the machine. A deck fails on a
# non-zero exit, an error line in its log or an output file without its end line.
proc run_decks {directory names} {
    global model_decks
    lassign [model_environment] signoff_dir header netlist
    write_spiceinit $directory
    foreach name $names {
        write_file [file join $directory $name.sp] \
            [deck_text $name [dict get $model_decks $name] $header $netlist]
        run_job $directory $name "ngspice -b $name.sp"
        check_spice_log [file join $directory $name.log]
    }
}

# OUTPUT FILES OF THE DECKS

# Records of a deck's output, which must end with its end line.
proc deck_records {path} {
    set records [read_key_values $path]
    if {[llength $records] == 0 || [lindex $records end 1] ne "end"} {
        error "$path: the deck did not finish (no end line)"
    }
    return [lrange $records 0 end-1]
}

proc numbers {values what} {
    set result {}
    foreach value $values {
        lappend result [parse_number $value $what]
    }
    return $result
}

proc two_columns {path} {
    set points {}
    foreach record [read_key_values $path] {
        lassign $record line key values
        if {[llength $values] != 1} {
            error "$path:$line: two columns expected"
        }
        lappend points [numbers [list $key [lindex $values 0]] "$path:$line"]
    }
    if {[llength $points] < 5} {
        error "$path: [llength $points] points, too few"
    }
    return $points
}

# Least-squares slope of y on x.
proc slope {points} {
    set count [llength $points]
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach point $points {
        lassign $point x y
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "slope of points with one abscissa"
    }
    return [expr {$sxy / $sxx}]
}

# Charge of the input path, integrated by trapezoids from its derivative.
proc integrate_charge {currents derivatives} {
    set charges [list 0.0]
    for {set k 1} {$k < [llength $currents]} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k-1]}]
        set mean [expr {([lindex $derivatives $k] + [lindex $derivatives $k-1]) / 2.0}]
        lappend charges [expr {[lindex $charges end] + $mean * $step}]
    }
    return $charges
}

# FRONT END: MIRROR TABLES, DAC CURRENTS, SUMMING NODE CONDUCTANCES
# Source currents are the Norton values, so the 100 MOhm of the source is in the table.
proc read_front {path} {
    set omega [expr {2 * acos(-1) * 1e3}]
    set static [dict create]
    set ac [dict create]
    set dac [dict create]
    foreach record [deck_records $path] {
        lassign $record line key values
        set where "$path:$line"
        switch -- $key {
            supply {}
            static {
                lassign $values range fraction is1 is2 viin
                set fullscale [expr {5e-6 * ($range == 1 ? 10 : 1)}]
                set value [parse_number $fraction $where]
                dict set static $range $value \
                    [list [expr {$value * $fullscale}] [parse_number $is1 $where]]
            }
            ac {
                lassign $values range fraction capacitance re im
                dict set ac $range $capacitance [parse_number $fraction $where] \
                    [expr {[parse_number $im $where] / $omega}]
            }
            dac {
                lassign $values state step is1 is2
                dict set dac $state [parse_number $step $where] \
                    [numbers [list $is1 $is2] $where]
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
    }
    foreach range {0 1} {
        if {![dict exists $static $range] || ![dict exists $ac $range]} {
            error "$path: range $range is missing"
        }
    }
    foreach state {0 1} {
        foreach step {0.0 -0.05 0.05} {
            if {![dict exists $dac $state $step]} {
                error "$path: DAC state $state at step $step is missing"
            }
        }
    }

    set result [dict create]
    foreach range {0 1} {
        set fractions [lsort -real [dict keys [dict get $static $range]]]
        dict for {capacitance points} [dict get $ac $range] {
            set currents {}
            set outputs {}
            set derivatives {}
            foreach fraction $fractions {
                if {![dict exists $points $fraction]} {
                    error "$path: no AC point at $fraction FS, range $range, $capacitance"
                }
                lassign [dict get $static $range $fraction] current output
                lappend currents $current
                lappend outputs $output
                lappend derivatives [dict get $points $fraction]
            }
            dict set result mirror $range $capacitance \
                [list $currents $outputs [integrate_charge $currents $derivatives]]
        }
    }

    lassign [dict get $dac 0 0.0] off_s1 off_s2
    lassign [dict get $dac 1 0.0] on_s1 on_s2
    dict set result i_dac1 [expr {$on_s1 - $off_s1}]
    dict set result i_dac2 [expr {$off_s2 - $on_s2}]
    dict set result i_s2_base $on_s2
    set gs1 0.0
    set gs2 0.0
    foreach state {0 1} {
        lassign [dict get $dac $state -0.05] low_s1 low_s2
        lassign [dict get $dac $state 0.05] high_s1 high_s2
        set gs1 [expr {$gs1 - ($high_s1 - $low_s1) / 0.1 / 2}]
        set gs2 [expr {$gs2 - ($high_s2 - $low_s2) / 0.1 / 2}]
    }
    dict set result gs1 $gs1
    dict set result gs2 $gs2
    if {[dict get $result i_dac1] <= 0 || [dict get $result i_dac2] <= 0} {
        error "$path: a DAC current is not positive, the steering reads backwards"
    }
    return $result
}

# OTAS: GAIN, SWING, C1, C2, R2 AND INPUT NOISE
proc read_ota {directory} {
    set path [file join $directory ota.txt]
    set omega [expr {2 * acos(-1) * 1e3}]
    set result [dict create]
    foreach record [deck_records $path] {
        lassign $record line key values
        set where "$path:$line"
        switch -- $key {
            balance {}
            admittance1 {
                lassign [numbers $values $where] g1 b1 g12 b12
                dict set result c1 [expr {abs($b1) / $omega}]
                if {$g12 == 0} {
                    error "$where: no current through R2"
                }
                dict set result r2 [expr {abs(1.0 / $g12)}]
            }
            admittance2 {
                lassign [numbers $values $where] g2 b2
                dict set result c2 [expr {abs($b2) / $omega}]
            }
            noise1 - noise2 {
                set value [parse_number [lindex $values 0] $where]
                if {$value <= 0} {
                    error "$where: noise total $value is not positive"
                }
                dict set result noise_ota[string index $key end] [expr {sqrt($value)}]
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
    }
    foreach key {c1 r2 c2 noise_ota1 noise_ota2} {
        if {![dict exists $result $key]} {
            error "$path: $key is missing"
        }
    }
    foreach stage {1 2} {
        set fine [two_columns [file join $directory ota${stage}_fine.txt]]
        set count [llength $fine]
        set middle [lrange $fine [expr {$count / 4}] [expr {3 * $count / 4}]]
        set gain [expr {-[slope $middle]}]
        if {$gain < 10} {
            error "ota$stage: gain $gain, the sweep missed the active region or reads inverted"
        }
        dict set result a$stage $gain
        set outputs {}
        foreach point [two_columns [file join $directory ota${stage}_coarse.txt]] {
            lappend outputs [lindex $point 1]
        }
        dict set result v${stage}_min [tcl::mathfunc::min {*}$outputs]
        dict set result v${stage}_max [tcl::mathfunc::max {*}$outputs]
    }
    return $result
}

# COMPARATOR: DELAYS, OFFSET AND HYSTERESIS
# Edges with no b transition in their clock are skipped. On the rising ramp the threshold lies
# between the last input decided as 1 and the first decided as 0, on the falling ramp the
# other way round.
proc read_comparator {path} {
    set supply {}
    set decisions {}
    set delays {}
    foreach record [deck_records $path] {
        lassign $record line key values
        set where "$path:$line"
        switch -- $key {
            supply {
                set supply [parse_number [lindex $values 0] $where]
            }
            decision {
                lassign [numbers $values $where] index vin vref bvalue
                lappend decisions [list [expr {int($index)}] [expr {$vin - $vref}] $bvalue]
            }
            edge {
                lassign [numbers $values $where] index tclk tb tbb tbs tclkd
                if {$index >= 1} {
                    lappend delays [list [expr {($tb + $tbb) / 2 - $tclk}] \
                        [expr {$tbs - $tclk}] [expr {$tclkd - $tclk}]]
                }
            }
            default {
                error "$where: unknown key '$key'"
            }
        }
    }
    if {$supply eq "" || [llength $decisions] != 128 || [llength $delays] == 0} {
        error "$path: supply, 128 decisions and the edges are needed"
    }
    set sums {0.0 0.0 0.0}
    set count 0
    foreach entry $delays {
        lassign $entry tr bs clkd
        if {$tr <= 0 || $tr > 200e-9} {
            continue
        }
        set sums [list [expr {[lindex $sums 0] + $tr}] [expr {[lindex $sums 1] + $bs}] \
            [expr {[lindex $sums 2] + $clkd}]]
        incr count
    }
    if {$count < 3} {
        error "$path: only $count edges with a b transition"
    }
    lassign $sums tr bs clkd
    set result [dict create tr [expr {$tr / $count}] bs_delay [expr {$bs / $count}] \
        clkd_delay [expr {$clkd / $count}]]

    set up {}
    set down {}
    set previous {}
    foreach entry $decisions {
        lassign $entry index difference bvalue
        set bit [expr {$bvalue > $supply / 2 ? 1 : 0}]
        if {$previous ne "" && $index >= 9} {
            lassign $previous last_difference last_bit
            if {$index < 68 && $last_bit == 1 && $bit == 0 && $up eq ""} {
                set up [expr {($last_difference + $difference) / 2}]
            }
            if {$index >= 69 && $last_bit == 0 && $bit == 1 && $down eq ""} {
                set down [expr {($last_difference + $difference) / 2}]
            }
        }
        set previous [list $difference $bit]
    }
    if {$up eq "" || $down eq ""} {
        error "$path: the ramps did not cross the comparator's threshold"
    }
    dict set result offset [expr {($up + $down) / 2}]
    dict set result hysteresis [expr {$up - $down}]
    return $result
}

proc read_reset {path} {
    set table [dict create]
    foreach record [deck_records $path] {
        lassign $record line key values
        if {$key ne "reset" || [llength $values] != 7} {
            error "$path:$line: reset line with seven values expected"
        }
        lassign $values range fraction v1 v2
        set fullscale [expr {5e-6 * ($range == 1 ? 10 : 1)}]
        dict lappend table $range [list [expr {[parse_number $fraction "$path:$line"] * $fullscale}] \
            [parse_number $v1 "$path:$line"] [parse_number $v2 "$path:$line"]]
    }
    foreach range {0 1} {
        if {![dict exists $table $range]} {
            error "$path: range $range is missing"
        }
    }
    return $table
}

# Charge that each DAC1 pulse carries beyond its ideal charge, from the isolated pulses (0101) of
# the dacq deck, which drives the real first integrator. The deck also shows the charge growing
# with the pattern's mean (0001 against 0111), but a model that took that slope read 2 to 12 dB
# under the whole loop on transistors, so the model takes the charge at midscale. The 0011 figure
# comes from the last segment and is read as a check that the deck ran whole.
proc read_dacq {path} {
    set names {bit_errors dq_0101_fc dq_0011_fc}
    set figures [dict create]
    foreach text [read_lines $path] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $text -> name value] && $name in $names} {
            dict set figures $name [parse_number $value "$path: $name"]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: $name is missing"
        }
    }
    if {[dict get $figures bit_errors] != 0} {
        error "$path: the comparator missed [dict get $figures bit_errors] bits of the pattern"
    }
    return [dict create q_pulse [expr {[dict get $figures dq_0101_fc] * 1e-15}]]
}

proc read_noise {directory} {
    global model_root
    set groups [read_noise_groups [file join $model_root bench noise_groups.txt]]
    set result [dict create]
    foreach {range name} {0 noise_low 1 noise_high} {
        set path [file join $directory $name.txt]
        set total 0.0
        foreach entry [noise_sum [device_totals [read_noise_totals $path]] $groups] {
            set total [expr {$total + [lindex $entry 1]}]
        }
        dict set result $name [expr {sqrt($total)}]
    }
    return $result
}

# PARAMETER FILES

proc characterise {directory} {
    run_decks $directory {front ota comparator reset noise_low noise_high dacq}
    set front [read_front [file join $directory front.txt]]
    set ota [read_ota $directory]
    # The S2 step of the front deck also moves the current through R2, whose far end is held.
    dict set front gs2 [expr {[dict get $front gs2] - 1.0 / [dict get $ota r2]}]
    set parameters [dict merge \
        [dict filter $front key i_* gs*] \
        $ota \
        [read_comparator [file join $directory comparator.txt]] \
        [read_dacq [file join $directory dacq.log]] \
        [read_noise $directory]]
    dict set parameters mirror [dict get $front mirror]
    dict set parameters reset [read_reset [file join $directory reset.txt]]
    return $parameters
}

proc write_parameters {path parameters capacitance seed} {
    global model_settings
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    set lines [list "# written by tools/model.tcl from the block decks of corner $corner" \
        "# source capacitance $capacitance at IIN"]
    lappend lines "vcm [dict get $model_settings vcm]"
    foreach key {c1 a1 gs1 v1_min v1_max r2 c2 a2 gs2 v2_min v2_max i_dac1 i_dac2 i_s2_base
                 q_pulse tr bs_delay clkd_delay offset hysteresis noise_low noise_high
                 noise_ota1 noise_ota2} {
        lappend lines [format "%s %.10g" $key [dict get $parameters $key]]
    }
    lappend lines "noise_band [dict get $model_settings band]"
    lappend lines "seed $seed"
    foreach range {0 1} {
        lassign [dict get $parameters mirror $range $capacitance] currents outputs charges
        foreach current $currents output $outputs charge $charges {
            lappend lines [format "mirror %d %.10g %.10g %.10g" $range $current $output $charge]
        }
        foreach point [dict get $parameters reset $range] {
            lassign $point current v1 v2
            lappend lines [format "reset %d %.10g %.10g %.10g" $range $current $v1 $v2]
        }
    }
    write_file $path [join $lines \n]\n
}

# MODEL RUNS

# The model is compiled by Verilator, on one job. A tone run of 133120 clocks took about two
# minutes in Icarus and takes about 1.3 s compiled (17 s to build), with the same bits, noise
# included, on the nominal parameters of tests/cases. Any warning stops the build. Delays that
# may be zero at run time (BS after the DACs, CLKD) keep the zero-delay scheduling.
proc compile_model {directory} {
    global model_root
    set build [file join $directory model_build]
    file delete -force $build
    if {[catch {exec verilator --binary --timing --sched-zero-delay --build-jobs 1 \
            --Mdir $build --top-module model_tb -o model \
            [file join $model_root model urbsigma_model.sv] \
            [file join $model_root model model_tb.sv] 2>@1} output]} {
        error "verilator failed: [join [lrange [split $output \n] 0 19] \n]"
    }
    if {![file executable [file join $build model]]} {
        error "verilator built no model in $build"
    }
}

# Runs the compiled model on a parameter file. Its bits go to OUT, its messages to TAG.log.
proc run_model {directory tag parameters_path out arguments} {
    file delete -force $out
    run_job $directory $tag "model_build/model +params=$parameters_path +out=$out [join $arguments]"
}

# Bits of a finished model run, as a list of 0 and 1.
proc model_bits {log out} {
    foreach text [read_lines $log] {
        if {[regexp {^(model|tb): |FATAL|ERROR} $text]} {
            error "$log: [string trim $text]"
        }
    }
    set bits {}
    set finished 0
    foreach text [read_lines $out] {
        set text [string trim $text]
        if {$text eq "end"} {
            set finished 1
            break
        }
        if {![regexp {^[01]*$} $text]} {
            error "$out: '$text' is not a run of bits"
        }
        lappend bits {*}[split $text {}]
    }
    if {!$finished} {
        error "$out: the model stopped before its end line"
    }
    return $bits
}

proc tone_frequency {} {
    global model_settings
    set rate [expr {1.0 / [dict get $model_settings period]}]
    return [expr {[dict get $model_settings tone_bin] * $rate / [dict get $model_settings count]}]
}

proc write_model_stream {path bits {tone {}}} {
    global model_settings
    if {$tone eq {}} {
        set tone [tone_frequency]
    }
    write_stream $path "tools/model.tcl from the model's bitstream" \
        [expr {1.0 / [dict get $model_settings period]}] $tone [dict get $model_settings band] $bits
}

proc timing_arguments {} {
    global model_settings
    return [list +release_ns=[expr {[dict get $model_settings release] * 1e9}] \
        +first_ns=[expr {[dict get $model_settings first] * 1e9}]]
}

proc model_main {} {
    global model_settings
    lassign [model_environment] directory
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    set parameters [characterise $directory]
    compile_model $directory

    set lines {}
    foreach key {c1 a1 r2 c2 a2 i_dac1 i_dac2 tr offset q_pulse noise_low noise_high noise_ota1} {
        lappend lines [figure_line model_$key [dict get $parameters $key]]
    }
    foreach range {0 1} {
        foreach capacitance [dict get $model_settings capacitances] {
            set tag tone_${range}_$capacitance
            write_parameters [file join $directory params_$tag.txt] $parameters $capacitance $seed
            run_model $directory $tag params_$tag.txt $tag.bits [concat \
                [timing_arguments] +range=$range +skip=[dict get $model_settings settle] \
                +count=[dict get $model_settings count] \
                +tone_hz=[format %.10f [tone_frequency]] +amplitude=0.25 +mean=0.5]
        }
    }

    # THE TRANSISTOR RECORD
    # The whole-loop tone record of bench/looptone.spice (make looptone) with 1 pF at IIN and
    # the model's noise off, since devices make no noise in a transient.
    global model_root
    set record [record_settings [file join $model_root bench looptone.spice]]
    set quiet $parameters
    foreach key {noise_low noise_high noise_ota1 noise_ota2} {
        dict set quiet $key 0.0
    }
    set record_hz [expr {[dict get $record tone_bin] /
        ([dict get $record count] * [dict get $model_settings period])}]
    write_parameters [file join $directory params_record.txt] $quiet \
        [dict get $model_settings bench_capacitance] $seed
    foreach range {0 1} {
        run_model $directory record_$range params_record.txt record_$range.bits [concat \
            [timing_arguments] +range=$range +skip=[format %d [expr {int([dict get $record settle])}]] \
            +count=[format %d [expr {int([dict get $record count])}]] +tone_hz=[format %.10f $record_hz] \
            +amplitude=[dict get $record amplitude] +mean=[dict get $record mean]]
    }

    foreach {range name} {0 low 1 high} {
        set worst {}
        foreach capacitance [dict get $model_settings capacitances] {
            set tag tone_${range}_$capacitance
            set bits [model_bits [file join $directory $tag.log] [file join $directory $tag.bits]]
            write_model_stream [file join $directory $tag.stream] $bits
            set analysis [stream_sndr [file join $directory $tag.stream] \
                [file join $directory spectrum_${range}_$capacitance.txt]]
            set sndr [dict get $analysis sndr_db]
            lappend lines [figure_line sndr_${name}_[string map {. _} $capacitance]_db $sndr]
            if {$worst eq "" || $sndr < $worst} {
                set worst $sndr
            }
        }
        lappend lines [figure_line sndr_${name}_db $worst]
        set bits [model_bits [file join $directory record_$range.log] \
            [file join $directory record_$range.bits]]
        set stream [file join $directory record_$range.stream]
        write_model_stream $stream $bits $record_hz
        set analysis [stream_sndr $stream [file join $directory record_spectrum_$range.txt] hann]
        foreach key {sndr_db hd2_dbc hd3_dbc} {
            if {![dict exists $analysis $key]} {
                error "$stream: no figure for $key"
            }
            lappend lines [figure_line record_${name}_$key [dict get $analysis $key]]
        }
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
