.subckt dac iref cascode_gate s1 s2 vcm b bb ib vdda vss

* WILSON, INPUT UNIT
xmm0 shift gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 ad=48 as=48 pd=193 ps=193 $ 1900 um^2 for 0.3 % gain match, VSG fits S1 window at ss_cold
xmc0 iref iref shift shift sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41 $ level shift, well on source

* WILSON, OUTPUT UNIT
xmm1 gate gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 ad=48 as=48 pd=193 ps=193 $ same unit as input
xmc1 out cascode_gate gate gate sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41 $ small cascode keeps node capacitance low

* DAC1 STEERING
xs1 s1 bb out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=1 into S1, well on source avoids body effect
xd1 vcm b out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=0 dumped into VCM

* DAC2 TAP AND STEERING
xt2 out2 gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4 as=4 pd=17 ps=17 $ 8/96 of the unit gives 0.42 uA, a2 = 1.5
xs2 s2 b out2 out2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=0 into S2
xd2 vcm bb out2 out2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=1 dumped into VCM

* BIAS TAP
xtb ib gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 ad=48 as=48 pd=193 ps=193 $ one unit, 5 uA into the bias block

* LOOP CAPACITOR
xcf iref gate sky130_fd_pr__cap_mim_m3_1 w=110 l=110 $ about 0.9 of the gate line, makes the Wilson loop nearly single-pole

* WIRE LOAD ESTIMATE, UNTIL DRAWN
cwire_gate gate vss 50f

.ends dac
