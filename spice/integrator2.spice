.subckt integrator2 v1 s2 sense2 v2 vcm rstn vbp vbpc vbnc vbn vdda vss

* R2
xr2a v1 r2a vss sky130_fd_pr__res_high_po w=0.35 l=149.8 ; 150 kOhm each at typical, 1.5 MOhm in all
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2d r2c r2d vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2e r2d r2e vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2f r2e r2f vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2g r2f r2g vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2h r2g r2h vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2i r2h r2i vss sky130_fd_pr__res_high_po w=0.35 l=149.8
xr2j r2i s2 vss sky130_fd_pr__res_high_po w=0.35 l=149.8

* OTA2
xota vcm sense2 v2 vbp vbpc vbnc vbn vdda vss ota k=1 ; 25 uA

* C2
xc2a s2 v2 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15 ; two plates of 0.67 pF, 1.34 pF in all
xc2b s2 v2 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15

* COMPENSATION
xccomp v2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF for phase margin, also damps comparator kickback

* RESET SWITCH
xrstp rst rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small inverter, static input
xrstn rst rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xswn s2 rst v2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; minimum size, C2 is small
xswp s2 rstn v2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* WIRE LOAD
* Estimated wire capacitance until layout.
cwire_s2 s2 vss 30f
cwire_v2 v2 vss 50f
cwire_vcm vcm vss 20f

.ends integrator2
