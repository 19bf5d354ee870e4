set cases tests/cases

interp create model_library
model_library eval [list source [file join $project_root tools model.tcl]]

proc model_rounded {values} {
    return [lmap value $values {expr {round($value * 1e12) / 1e12}}]
}

# FITS
test model_slope_line {model_library eval {slope {{0 1} {1 3} {2 5} {3 7} {4 9}}}} 2.0
test model_slope_falling {model_library eval {slope {{0 9} {1 7} {2 5} {3 3} {4 1}}}} -2.0
test model_slope_one_abscissa {catch {model_library eval {slope {{1 1} {1 2}}}}} 1

# A constant derivative of 2 s gives a charge of 2 s times the current, a rising one more.
test model_charge_constant {
    model_rounded [model_library eval {integrate_charge {0 1e-6 3e-6} {2 2 2}}]
} {0.0 2e-6 6e-6}
test model_charge_rising {
    model_rounded [model_library eval {integrate_charge {0 1e-6 2e-6} {0 2 4}}]
} {0.0 1e-6 4e-6}

# COMPARATOR
test model_comparator_figures {
    set result [model_library eval [list read_comparator $cases/model_comparator.txt]]
    model_rounded [list [dict get $result offset] [dict get $result hysteresis] \
        [dict get $result tr] [dict get $result bs_delay] [dict get $result clkd_delay]]
} {0.0001 0.0007 4e-8 4.05e-8 2e-10}
test model_comparator_unfinished {
    catch {model_library eval [list read_comparator $cases/model_comparator_unfinished.txt]}
} 1
test model_comparator_missing {
    catch {model_library eval [list read_comparator $cases/no_such_file.txt]}
} 1

# DAC CHARGE
test model_dacq_pulse {
    model_rounded [expr {[dict get [model_library eval [list read_dacq $cases/model_dacq.txt]] q_pulse] * 1e15}]
} 2.5
test model_dacq_bit_errors {catch {model_library eval [list read_dacq $cases/model_dacq_bit_errors.txt]}} 1
test model_dacq_unfinished {catch {model_library eval [list read_dacq $cases/model_dacq_unfinished.txt]}} 1
test model_dacq_missing_figure {catch {model_library eval [list read_dacq $cases/model_dacq_missing.txt]}} 1

# RECORD SETTINGS
test model_record_settings_looptone {
    set settings [model_library eval [list record_settings [file join $project_root bench looptone.spice]]]
    lmap name {settle count tone_bin mean amplitude} {expr {double([dict get $settings $name])}}
} {200.0 4096.0 4.0 0.5 0.25}
test model_record_settings_missing {
    catch {model_library eval [list record_settings [file join $project_root tests cases record_no_amplitude.spice]]}
} 1
test model_record_settings_twice {
    catch {model_library eval [list record_settings [file join $project_root tests cases record_count_twice.spice]]}
} 1
