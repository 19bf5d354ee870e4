set cases tests/cases

# KNOWN STEPS
# One 1 on clock 31 carries 32 of the 1056 weight; zeros on the first and last clocks take 2.
test step_names {figure_names [run_with {signoff_dir tests/cases/step_run} stepmeasure]} \
    {bs_mean_down expected_mean_down err_down_pct bs_mean_up expected_mean_up err_up_pct}
test step_down_mean {figure [run_with {signoff_dir tests/cases/step_run} stepmeasure] bs_mean_down} 0.0303030303
test step_down_error {figure [run_with {signoff_dir tests/cases/step_run} stepmeasure] err_down_pct} 1.96969697
test step_up_expected {figure [run_with {signoff_dir tests/cases/step_run} stepmeasure] expected_mean_up} 0.9
test step_up_error {figure [run_with {signoff_dir tests/cases/step_run} stepmeasure] err_up_pct} 9.81060606

# ORDER OF THE FILES
test step_files_in_order {
    figure [run stepmeasure $cases/step_run/step_down.txt $cases/step_run/step_up.txt] err_down_pct
} 1.96969697
test step_files_swapped {
    figure [run stepmeasure $cases/step_run/step_up.txt $cases/step_run/step_down.txt] err_down_pct
} 9.81060606

# REFUSED INPUTS
test step_no_input {refusal [run stepmeasure]} refused
test step_one_file {refusal [run stepmeasure $cases/step_run/step_down.txt]} refused
test step_missing_up {refusal [run_with {signoff_dir tests/cases/step_down_only} stepmeasure]} refused
test step_garbled_up {
    refusal [run stepmeasure $cases/step_run/step_down.txt $cases/dc_garbled_bit.txt]
} refused
test step_undecided_up {
    refusal [run stepmeasure $cases/step_run/step_down.txt $cases/dc_undecided.txt]
} refused
