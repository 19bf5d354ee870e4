.subckt dac iref gate shift out out2 s1 s2 vcm b bb rstn vdda vss

* DAC1 STEERING
xs1 s1 bb out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=1 into S1, well on source avoids body effect
xd1 vcm b out out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ b=0 dumped into VCM

* DAC2
xdac2 dac2 gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ identical to one half of the out2 tap
xs2 s2 b dac2 dac2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=0 into S2
xd2 vcm bb dac2 dac2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ b=1 dumped into VCM

* CENTRING SINK
* The out2 tap carries twice DAC2 into a diode of four units, and one more unit sinks from S2,
* so the sink is half of DAC2 by device count and V1 sits at VCM at midscale in every corner.
xcentrediode1 out2 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ strongly inverted near 1 V, close to S2, and 20 um^2 hold the ratio to 1.5 % sigma
xcentrediode2 out2 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xcentrediode3 out2 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xcentrediode4 out2 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
xcentre s2 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ same unit, its drain at S2 sits 0.2 to 0.4 V above the diode, so it is saturated

* WAKE-UP KICK
* While RSTN is low, the kick pulls IREF down whenever the input unit's drain sits well above the
* gate line. That is the state after a fast supply ramp, with the output cascode cut off and the
* loop capacitor charged by only half of IREF. The kick stops when the sense branch carries three
* times the reference branch, some 35 to 45 mV before balance, and the Wilson settles the rest.
xwakesense sensed shift vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=6 as=6 pd=25 ps=25 $ 1/8 of a unit, its VSG is the input unit's VSD
xwakesenseswitch sense rstn sensed vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, opens with RSTN high
xwakeref refd gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9 $ 1/24 of a unit, a third of the sense width sets the threshold
xwakerefswitch ref rstn refd vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, opens with RSTN high
xwakerefdiode ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 16 um^2 keeps the threshold mismatch near 2 mV
xwakepull sense ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as its diode

* kick gate, NOR of sense and RSTN
xwakep1 kickp rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
xwakep2 kick sense kickp vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
xwaken1 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
xwaken2 kick rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum logic
xwakekick iref kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ peaks of 20 to 40 uA keep VDDA under 1 mA during the kick

* LOOP CAPACITORS
xcf iref gate sky130_fd_pr__cap_mim_m3_1 w=110 l=110 $ about 0.9 of the gate line, makes the Wilson loop nearly single-pole
xcpin iref vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, lowers the crossover that the stronger cascodes raised

.ends dac
