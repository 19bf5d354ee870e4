.subckt integrator1 s1 sense1 v1 vcm rstn vbp vbpc vbnc vbn vdda vss

* OTA1
xota vcm sense1 v1 vbp vbpc vbnc vbn vdda vss ota k=8.4 ; 215 uA, for 63 dB into R2 at ff_hot

* C1
* Eight plates of the 27.8 um size used for 6.25 pF make exactly twice that, perimeter term included,
* so the halved DAC2 leaves the noise transfer function unchanged.
xc1a s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 ; 1.56 pF each, 12.5 pF in all
xc1b s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1c s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1d s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1e s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1f s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1g s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc1h s1 v1 sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* COMPENSATION
xccomp v1 vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; 4.6 pF holds the crossover near 31 MHz against the larger gm, for phase margin at ff_hot

* RESET SWITCH
xrstp rst rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; small inverter, static input
xrstn rst rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xswn s1 rst v1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; a few kOhm is enough to hold V1 at S1, small for low leakage when open
xswp s1 rstn v1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* WIRE LOAD
* Estimated wire capacitance until layout.
cwire_s1 s1 vss 30f
cwire_v1 v1 vss 50f
cwire_vcm vcm vss 20f

.ends integrator1
