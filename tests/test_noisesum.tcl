set cases tests/cases

# ONE DEVICE
# 1e-20 A^2 is 100 pA rms. The sub-terms, inoise and onoise lines are ignored.
test noise_one_device {figure [run noisesum $cases/noise_one.txt $cases/noise_one_groups.txt] in_mirror_pa} 100
test noise_one_total {figure [run noisesum $cases/noise_one.txt $cases/noise_one_groups.txt] in_total_pa} 100

# TWO GROUPS
# The mirror pair sums to 9e-20 A^2 and the DAC device gives 1.6e-19 A^2. The
# switches with a negative and a NaN total are in no group.
test noise_two_mirror {figure [run noisesum $cases/noise_two.txt $cases/noise_two_groups.txt] in_mirror_pa} 300
test noise_two_dac {figure [run noisesum $cases/noise_two.txt $cases/noise_two_groups.txt] in_dac_pa} 400
test noise_two_total {figure [run noisesum $cases/noise_two.txt $cases/noise_two_groups.txt] in_total_pa} 500
test noise_figure_names {
    figure_names [run noisesum $cases/noise_two.txt $cases/noise_two_groups.txt]
} {in_mirror_pa in_dac_pa in_total_pa}

# GROUPS OF THE BENCH
# The committed groups take the unit array's devices by model, so the extracted
# names (x3, x17, x0) and the schematic names give the same sums. The input
# stage adds 1.1e-19 A^2, so the total is 600 pA. The range switch with a
# negative total and the steering switch with a NaN total are in no group.
test noise_extracted_mirror {figure [run noisesum $cases/noise_extracted.txt bench/noise_groups.txt] in_mirror_pa} 300
test noise_extracted_dac {figure [run noisesum $cases/noise_extracted.txt bench/noise_groups.txt] in_dac_pa} 400
test noise_schematic_units_total {
    figure [run noisesum $cases/noise_schematic_units.txt bench/noise_groups.txt] in_total_pa
} 600

# LINE ORDER
test noise_line_order {
    string equal [dict get [run noisesum $cases/noise_two.txt $cases/noise_two_groups.txt] stdout] \
        [dict get [run noisesum $cases/noise_two_shuffled.txt $cases/noise_two_groups.txt] stdout]
} 1
test noise_group_order_mirror {
    figure [run noisesum $cases/noise_two_shuffled.txt $cases/noise_two_groups_reversed.txt] in_mirror_pa
} 300
test noise_group_order_total {
    figure [run noisesum $cases/noise_two_shuffled.txt $cases/noise_two_groups_reversed.txt] in_total_pa
} 500

# INPUT PATH
test noise_signoff_dir {
    figure [run_with {signoff_dir tests/cases/signoff_run directory tests/cases/noise_root} noisesum] in_total_pa
} 500
test noise_no_input {refusal [run noisesum]} refused
test noise_three_arguments {
    refusal [run noisesum $cases/noise_one.txt $cases/noise_one_groups.txt $cases/noise_one_groups.txt]
} refused

# REFUSED INPUTS
test noise_missing_file {refusal [run noisesum $cases/noise_absent.txt $cases/noise_two_groups.txt]} refused
test noise_missing_groups {refusal [run noisesum $cases/noise_two.txt $cases/noise_absent_groups.txt]} refused
test noise_negative {refusal [run noisesum $cases/noise_negative.txt $cases/noise_two_groups.txt]} refused
test noise_negative_message {
    string match "*xu2*negative*" [dict get [run noisesum $cases/noise_negative.txt $cases/noise_two_groups.txt] stderr]
} 1
test noise_nan {refusal [run noisesum $cases/noise_nan.txt $cases/noise_two_groups.txt]} refused
test noise_nan_message {
    string match "*xu2*nan*" [dict get [run noisesum $cases/noise_nan.txt $cases/noise_two_groups.txt] stderr]
} 1
test noise_inf {refusal [run noisesum $cases/noise_inf.txt $cases/noise_two_groups.txt]} refused
test noise_listed_switch {refusal [run noisesum $cases/noise_two.txt $cases/noise_switch_groups.txt]} refused
test noise_unmatched_group {refusal [run noisesum $cases/noise_two.txt $cases/noise_unmatched_groups.txt]} refused
test noise_unmatched_message {
    string match "*bias*no device*" [dict get [run noisesum $cases/noise_two.txt $cases/noise_unmatched_groups.txt] stderr]
} 1
test noise_overlap {refusal [run noisesum $cases/noise_two.txt $cases/noise_overlap_groups.txt]} refused
test noise_bare_group {refusal [run noisesum $cases/noise_two.txt $cases/noise_bare_groups.txt]} refused
test noise_garbled_value {refusal [run noisesum $cases/noise_garbled.txt $cases/noise_two_groups.txt]} refused
test noise_garbled_line {refusal [run noisesum $cases/noise_no_name.txt $cases/noise_two_groups.txt]} refused
test noise_empty_totals {refusal [run noisesum $cases/dc_empty.txt $cases/noise_two_groups.txt]} refused
test noise_empty_groups {refusal [run noisesum $cases/noise_two.txt $cases/dc_empty.txt]} refused
