current_design sinc3

set clk_period 500.0

# Skew of BS against CLKD, from the edges bench: 35.1 to 45.6 ns at the corners (ff_hot, ss_cold)
# and, through tr, about 28 to 59 ns at the crossings
set bs_skew_min 27.0
set bs_skew_max 60.0

# Budget of a register in the CLKD domain beside the decimator
set neighbour_setup 2.0
set neighbour_hold 0.0
set neighbour_clock_to_q 2.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bs rst_n}]
set_load 0.01 [all_outputs]  ;# 10 fF

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BITSTREAM
# BS and CLKD both leave the modulator, so the skew counts from the clk port.
set_input_delay -clock clk -min $bs_skew_min [get_ports bs]
set_input_delay -clock clk -max $bs_skew_max [get_ports bs]

# PORTS IN THE CLKD DOMAIN
# The neighbour's registers sit behind a tree like ours, so the budgets count
# from our mean clock arrival once the tree is built. The reset is taken as
# released by a CLKD register, which keeps recovery and removal timed.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_input_delay {*}$outside -max $neighbour_clock_to_q [get_ports rst_n]
set_output_delay {*}$outside -min [expr {-$neighbour_hold}] [get_ports {data[*] valid}]
set_output_delay {*}$outside -max $neighbour_setup [get_ports {data[*] valid}]
