set cases tests/cases

# KNOWN POINTS
# Output changes are 0.2 % and 0.02 % in range 0, none in range 1, 0.4 % for the DAC.
test mirrors_rout_low {figure [run mirrorsmeasure $cases/mirrors_known.txt] rout_low_pct} 0.2
test mirrors_rout_high {figure [run mirrorsmeasure $cases/mirrors_known.txt] rout_high_pct} 0
test mirrors_rout_dac {figure [run mirrorsmeasure $cases/mirrors_known.txt] rout_dac_pct} 0.4
test mirrors_figure_names {figure_names [run mirrorsmeasure $cases/mirrors_known.txt]} {rout_low_pct rout_high_pct rout_dac_pct ratio_err_pct drift_pct}

# RANGE RATIO
# Ten input units against one output unit: +1 % at 0.37 FS and -2 % at full scale.
test mirrors_ratio_worst_negative {figure [run mirrorsmeasure $cases/mirrors_known.txt] ratio_err_pct} -2
test mirrors_ratio_reversed {figure [run mirrorsmeasure $cases/mirrors_reversed.txt] ratio_err_pct} -2
test mirrors_ratio_worst_positive {figure [run mirrorsmeasure $cases/mirrors_positive_worst.txt] ratio_err_pct} 2

# DRIFT
# Gain normalised to the DAC, range 1 divided by ten: 0.2 % in range 0, 0.1 % in range 1.
test mirrors_drift {figure [run mirrorsmeasure $cases/mirrors_known.txt] drift_pct} 0.2
test mirrors_drift_reversed {figure [run mirrorsmeasure $cases/mirrors_reversed.txt] drift_pct} 0.2

# REFUSED INPUTS
test mirrors_missing_file {refusal [run mirrorsmeasure $cases/mirrors_absent.txt]} refused
test mirrors_no_centre {refusal [run mirrorsmeasure $cases/mirrors_no_centre.txt]} refused
test mirrors_negative_current {refusal [run mirrorsmeasure $cases/mirrors_negative_current.txt]} refused
test mirrors_garbled {refusal [run mirrorsmeasure $cases/mirrors_garbled.txt]} refused
test mirrors_duplicate {refusal [run mirrorsmeasure $cases/mirrors_duplicate.txt]} refused
test mirrors_unknown_key {refusal [run mirrorsmeasure $cases/mirrors_unknown_key.txt]} refused
test mirrors_drift_missing {refusal [run mirrorsmeasure $cases/mirrors_drift_missing.txt]} refused
