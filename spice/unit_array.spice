.subckt unit_array vss vdda h hs g g1 g2 g3 g4 g5 g6 g7 g8 g9 nout iref pg pout ib out2

* Junction areas and perimeters are the drawn ones, 0.29 um of diffusion beside each gate.

* OUTPUT UNIT
xn10a g g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of the 960 um^2 unit set by the range ratio at 3 sigma
xn10b g g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ second half
xnc10a nout h g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of the small cascode that keeps C_H low
xnc10b nout h g vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half

* LOW-RANGE UNIT
xn0a m0 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same unit as the output
xn0b m0 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc0a h h m0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc0b h h m0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SWITCHED INPUT UNITS
xn1a m1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn1b m1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc1a hs hs m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc1b hs hs m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2a m2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn2b m2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc2a hs hs m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc2b hs hs m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3a m3 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn3b m3 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc3a hs hs m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc3b hs hs m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn4a m4 g4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn4b m4 g4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc4a hs hs m4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc4b hs hs m4 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn5a m5 g5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn5b m5 g5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc5a hs hs m5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc5b hs hs m5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn6a m6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn6b m6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc6a hs hs m6 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc6b hs hs m6 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn7a m7 g7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn7b m7 g7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc7a hs hs m7 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc7b hs hs m7 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn8a m8 g8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn8b m8 g8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc8a hs hs m8 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc8b hs hs m8 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn9a m9 g9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn9b m9 g9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnc9a hs hs m9 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc9b hs hs m9 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* N EDGE DUMMIES
xdn1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror size, so the end units see the same neighbours
xdn2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdn3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdn4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdnc1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode size
xdnc2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdnc3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdnc4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC INPUT UNIT
xp0a pm0 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of the 1900 um^2 unit, VSG fits the S1 window at ss_cold
xp0b pm0 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc0a iref iref pm0 pm0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ level shift, well on its source
xpc0b iref iref pm0 pm0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC OUTPUT UNIT
xp1a pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same unit as the input
xp1b pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpc1a pout iref pg pg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small cascode keeps the gate line capacitance low
xpc1b pout iref pg pg sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GATE-LINE TAPS
xp2a ib pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one unit, 5 uA into the bias block
xp2b ib pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp3a out2 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8/96 of the unit gives the 0.42 uA of DAC2
xp3b out2 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P EDGE DUMMIES
xdp1 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ unit size
xdp2 vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58

.ends unit_array
