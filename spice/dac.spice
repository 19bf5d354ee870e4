.subckt dac iref gate out out2 s1 s2 vcm b bb vdda vss

* DAC1 STEERING
xs1 s1 bb out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=1 into S1, well on source avoids body effect
xd1 vcm b out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=0 dumped into VCM

* DAC2 STEERING
xs2 s2 b out2 out2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=0 into S2
xd2 vcm bb out2 out2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=1 dumped into VCM

* LOOP CAPACITOR
xcf iref gate sky130_fd_pr__cap_mim_m3_1 w=110 l=110 $ about 0.9 of the gate line, makes the Wilson loop nearly single-pole

.ends dac
