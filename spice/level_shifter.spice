.subckt level_shifter in out vdda vddd vss

* INPUT INVERTER
* Thick oxide on VDDD. A gate at VDDA only turns the pfet off harder.
xm1 inn in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm2 inn in vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; wide, little overdrive at 1.6 V and -40 C

* OUTPUT INVERTER
xm3 out inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.42 as=0.42 pd=2.68 ps=2.68
xm4 out inn vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.84 as=0.84 pd=4.36 ps=4.36

.ends level_shifter
