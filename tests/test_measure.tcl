# The library is loaded into its own interpreter to keep it apart from the harness.
interp create library
library eval [list source [file join $project_root tools measure.tcl]]

# WORST
test worst_order_first {library eval {worst {1 -3 2}}} -3
test worst_order_second {library eval {worst {2 -3 1}}} -3
test worst_order_third {library eval {worst {-3 1 2}}} -3
test worst_positive {library eval {worst {-1 4 -2}}} 4
test worst_single {library eval {worst {0.25}}} 0.25
test worst_tie {list [library eval {worst {3 -3}}] [library eval {worst {-3 3}}]} {-3.0 -3.0}
test worst_every_order {
    set answers {}
    foreach values {{1 -3 2} {1 2 -3} {2 1 -3} {2 -3 1} {-3 1 2} {-3 2 1}} {
        lappend answers [library eval [list worst $values]]
    }
    lsort -unique $answers
} -3.0
test worst_same_value_spelled_twice {
    string equal [library eval {worst {1 -3 2.0}}] [library eval {worst {-3.0 2 1}}]
} 1
test worst_empty {catch {library eval {worst {}}}} 1
test worst_garbled {catch {library eval {worst {1 x}}}} 1
test worst_nan {catch {library eval {worst {1 nan}}}} 1

# NUMBERS
test number_leading_zero {library eval {parse_number 010 test}} 10
test number_exponent {library eval {parse_number 1.85e-6 test}} 1.85e-6
test number_hexadecimal {catch {library eval {parse_number 0x10 test}}} 1
test number_nan {catch {library eval {parse_number nan test}}} 1
test number_overflow {catch {library eval {parse_number 1e999 test}}} 1
test number_empty {catch {library eval {parse_number {} test}}} 1
test number_bare_exponent {catch {library eval {parse_number 1e test}}} 1

# WEIGHTS
test weights_sum {tcl::mathop::+ {*}[library eval {triangle_weights 64}]} 1056
test weights_edges {
    set weights [library eval {triangle_weights 64}]
    list [lindex $weights 0] [lindex $weights 30] [lindex $weights 31] [lindex $weights 32] [lindex $weights 33] [lindex $weights 63]
} {1 31 32 32 31 1}
test weighted_mean_lone_first {
    library eval {weighted_mean [concat 1 [lrepeat 63 0]] [triangle_weights 64]}
} 0.000946969697
test weighted_mean_short {catch {library eval {weighted_mean {1 0} [triangle_weights 64]}}} 1

# LOGIC LEVELS
test level_high {library eval {logic_level 1.7 1.8}} 1
test level_low {library eval {logic_level 0.1 1.8}} 0
test level_undecided {catch {library eval {logic_level 0.9 1.8}}} 1

# NOISE SUMMATION
test noise_sum_one_device {
    library eval {noise_sum [dict create m.x1 1e-20] {{mirror m.*}}}
} {{mirror 1e-20}}
# These values give a different rounding for each order of addition.
test noise_sum_device_order {
    library eval {
        set groups {{mirror m.xu*}}
        string equal [noise_sum [dict create m.xu1 1e-36 m.xu2 1e-36 m.xu3 1e-20] $groups] \
            [noise_sum [dict create m.xu3 1e-20 m.xu1 1e-36 m.xu2 1e-36] $groups]
    }
} 1
test noise_sum_negative {catch {library eval {noise_sum [dict create m.x1 -1e-20] {{mirror m.*}}}}} 1
test noise_sum_nan {catch {library eval {noise_sum [dict create m.x1 -nan] {{mirror m.*}}}}} 1
test noise_sum_unlisted_negative {
    library eval {noise_sum [dict create m.x1 1e-20 m.s1 -1e-21] {{mirror m.x*}}}
} {{mirror 1e-20}}
test noise_sum_empty_group {catch {library eval {noise_sum [dict create m.x1 1e-20] {{mirror m.*} {dac d.*}}}}} 1
test noise_sum_overlap {catch {library eval {noise_sum [dict create m.x1 1e-20] {{mirror m.*} {dac *x1}}}}} 1
test device_totals_subterms {
    library eval {
        lsort [dict keys [device_totals [dict create onoise_total 1 onoise_total.m.a.b 1 \
            onoise_total.m.a.b.id 1 onoise_total.m.a.b.1overf 1 onoise_total.r1 1 inoise_total 1]]]
    }
} {m.a.b r1}

# LOWEST
test lowest_order_first {library eval {lowest {3 1 2}}} 1
test lowest_order_second {library eval {lowest {1 3 2}}} 1
test lowest_negative {library eval {lowest {2 -5 -1}}} -5
test lowest_empty {catch {library eval {lowest {}}}} 1
