set cases tests/cases

# LOWEST MARGIN OF EACH LOOP
# The 0.1 pF source is the worst case of the low range.
test loops_low {figure [run loopsmeasure $cases/loops_known.txt] pm_low_deg} 57.5
test loops_high {figure [run loopsmeasure $cases/loops_known.txt] pm_high_deg} 65
test loops_dac {figure [run loopsmeasure $cases/loops_known.txt] pm_dac_deg} 56.5
test loops_low_reversed {figure [run loopsmeasure $cases/loops_reversed.txt] pm_low_deg} 57.5
test loops_high_reversed {figure [run loopsmeasure $cases/loops_reversed.txt] pm_high_deg} 65

# The input stage takes the lowest margin over both ranges.
test loops_input {figure [run loopsmeasure $cases/loops_known.txt] pm_input_deg} 62
test loops_input_reversed {figure [run loopsmeasure $cases/loops_reversed.txt] pm_input_deg} 59.5

# REFUSED INPUTS
test loops_missing_file {refusal [run loopsmeasure $cases/loops_absent.txt]} refused
test loops_no_dac {refusal [run loopsmeasure $cases/loops_no_dac.txt]} refused
test loops_no_input {refusal [run loopsmeasure $cases/loops_no_input.txt]} refused
test loops_no_crossover {refusal [run loopsmeasure $cases/loops_no_crossover.txt]} refused
test loops_unknown_loop {refusal [run loopsmeasure $cases/loops_unknown_loop.txt]} refused
test loops_duplicate {refusal [run loopsmeasure $cases/loops_duplicate.txt]} refused
test loops_nan {refusal [run loopsmeasure $cases/loops_nan.txt]} refused
test loops_bad_capacitance {refusal [run loopsmeasure $cases/loops_bad_capacitance.txt]} refused
