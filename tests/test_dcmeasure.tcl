set cases tests/cases

# KNOWN STREAMS
test dc_ones_mean {figure [run dcmeasure $cases/dc_ones.txt] bs_mean} 1
test dc_ones_error {figure [run dcmeasure $cases/dc_ones.txt] err_pct} 0
test dc_zeros_mean {figure [run dcmeasure $cases/dc_zeros.txt] bs_mean} 0
test dc_zeros_error {figure [run dcmeasure $cases/dc_zeros.txt] err_pct} 0
test dc_figure_names {figure_names [run dcmeasure $cases/dc_pattern.txt]} {bs_mean expected_mean err_pct}

# The pattern 1,0,0 puts 352 of the 1056 weight on ones.
test dc_pattern_mean {figure [run dcmeasure $cases/dc_pattern.txt] bs_mean} 0.333333333
test dc_pattern_expected {figure [run dcmeasure $cases/dc_pattern.txt] expected_mean} 0.37
test dc_pattern_error {figure [run dcmeasure $cases/dc_pattern.txt] err_pct} 3.66666667

# RANGE RATIO
test dc_range1_expected {figure [run dcmeasure $cases/dc_range1.txt] expected_mean} 0.37
test dc_range1_error {figure [run dcmeasure $cases/dc_range1.txt] err_pct} 3.66666667

# WEIGHTS
# Ones on clocks 16 to 47 have a plain mean of 0.5 and carry 784 of the weight.
test dc_middle_mean {figure [run dcmeasure $cases/dc_middle.txt] bs_mean} 0.742424242
test dc_middle_error {figure [run dcmeasure $cases/dc_middle.txt] err_pct} 0.757575758

# WINDOW EDGES
# The window is symmetric, so reversing the clock order leaves the mean alone,
# but a window shifted by one clock moves every case below.
test dc_edge_first {figure [run dcmeasure $cases/dc_edge_first.txt] bs_mean} 0.000946969697
test dc_edge_last {figure [run dcmeasure $cases/dc_edge_last.txt] bs_mean} 0.000946969697
test dc_edge_middle {figure [run dcmeasure $cases/dc_edge_middle.txt] bs_mean} 0.0303030303
test dc_first_half_mean {figure [run dcmeasure $cases/dc_first_half_high.txt] bs_mean} 0.5
test dc_head33_mean {figure [run dcmeasure $cases/dc_head33.txt] bs_mean} 0.53030303

# ERROR SIGN
test dc_mean_below_expected {figure [run dcmeasure $cases/dc_first_half_high.txt] err_pct} 1
test dc_mean_above_expected {figure [run dcmeasure $cases/dc_first_half_low.txt] err_pct} 1
test dc_expected_high {figure [run dcmeasure $cases/dc_first_half_high.txt] expected_mean} 0.51
test dc_expected_low {figure [run dcmeasure $cases/dc_first_half_low.txt] expected_mean} 0.49

# INPUT PATH
test dc_signoff_dir {
    figure [run_with {signoff_dir tests/cases/signoff_run} dcmeasure] bs_mean
} 0.333333333
test dc_argument_over_signoff_dir {
    figure [run_with {signoff_dir tests/cases/signoff_run} dcmeasure $cases/dc_ones.txt] bs_mean
} 1
test dc_no_input {refusal [run dcmeasure]} refused
test dc_two_arguments {refusal [run dcmeasure $cases/dc_ones.txt $cases/dc_ones.txt]} refused

# REFUSED INPUTS
test dc_missing_file {refusal [run dcmeasure $cases/dc_absent.txt]} refused
test dc_missing_signoff_file {refusal [run_with {signoff_dir tests/cases} dcmeasure]} refused
test dc_empty {refusal [run dcmeasure $cases/dc_empty.txt]} refused
test dc_missing_key {refusal [run dcmeasure $cases/dc_missing_key.txt]} refused
test dc_duplicate_key {refusal [run dcmeasure $cases/dc_duplicate_key.txt]} refused
test dc_unknown_key {refusal [run dcmeasure $cases/dc_unknown_key.txt]} refused
test dc_duplicate_bit {refusal [run dcmeasure $cases/dc_duplicate_bit.txt]} refused
test dc_63_bits {refusal [run dcmeasure $cases/dc_63_bits.txt]} refused
test dc_bit_index_64 {refusal [run dcmeasure $cases/dc_bit_index_64.txt]} refused
test dc_extra_field {refusal [run dcmeasure $cases/dc_extra_field.txt]} refused
test dc_garbled_number {refusal [run dcmeasure $cases/dc_garbled_number.txt]} refused
test dc_garbled_bit {refusal [run dcmeasure $cases/dc_garbled_bit.txt]} refused
test dc_nan {refusal [run dcmeasure $cases/dc_nan.txt]} refused
test dc_undecided {refusal [run dcmeasure $cases/dc_undecided.txt]} refused
test dc_undecided_message {
    string match "*bit 17*undecided*" [dict get [run dcmeasure $cases/dc_undecided.txt] stderr]
} 1
test dc_iref_zero {refusal [run dcmeasure $cases/dc_iref_zero.txt]} refused
test dc_range_2 {refusal [run dcmeasure $cases/dc_range_2.txt]} refused
test dc_negative_iin {refusal [run dcmeasure $cases/dc_negative_iin.txt]} refused
test dc_leakage_iin {figure [run dcmeasure $cases/dc_leakage_iin.txt] expected_mean} -1e-05
