set cases tests/cases

# A placement that the check must refuse, after printing its figures
proc lost_centroid {run name} {
    if {[dict get $run status] == 0} {
        return "passed"
    }
    if {![string match "*common centroid lost*" [dict get $run stderr]]} {
        return "failed without the centroid message: [dict get $run stderr]"
    }
    return [figure [dict replace $run status 0] $name]
}

# KNOWN PLACEMENTS
# Every half b is half a turned about the origin. Unit n10 is drawn turned by
# 90 degrees, with a box off its cell origin, so the transform is tested too.
test centroid_symmetric_range {figure [run centroid $cases/centroid_symmetric.txt] n_spread_um} 0
test centroid_symmetric_dac {figure [run centroid $cases/centroid_symmetric.txt] p_spread_um} 0
# n10b moved 0.6 um right and p1b 0.4 um up: the output centroids move by half that.
test centroid_output_off {figure [run centroid $cases/centroid_output_off.txt] n_spread_um} 0.3
test centroid_output_off_dac {figure [run centroid $cases/centroid_output_off.txt] p_spread_um} 0.2
# n0a moved 0.8 um down: low range 0.4 um from the output, input mean 0.04 um.
test centroid_low_off {figure [run centroid $cases/centroid_low_off.txt] n_spread_um} 0.4

# SHIFTED UNITS
# n3a moved 20 um right moves the mean of the ten input units by 1 um.
test centroid_input_shifted {lost_centroid [run centroid $cases/centroid_input_shifted.txt] n_spread_um} 1
# p0a moved 2 um up moves the DAC input unit by 1 um.
test centroid_dac_shifted {lost_centroid [run centroid $cases/centroid_dac_shifted.txt] p_spread_um} 1

# REFUSED INPUTS
test centroid_missing_file {refusal [run centroid $cases/centroid_absent.txt]} refused
test centroid_not_magic {refusal [run centroid $cases/mirrors_known.txt]} refused
test centroid_missing_half {refusal [run centroid $cases/centroid_missing_half.txt]} refused
test centroid_missing_unit {refusal [run centroid $cases/centroid_missing_unit.txt]} refused
test centroid_garbled_transform {refusal [run centroid $cases/centroid_garbled_transform.txt]} refused
test centroid_garbled_box {refusal [run centroid $cases/centroid_garbled_box.txt]} refused
test centroid_duplicate {refusal [run centroid $cases/centroid_duplicate.txt]} refused
