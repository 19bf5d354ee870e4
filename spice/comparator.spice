.subckt comparator vin vref clk rstn b bb vdda vss

* CLOCK BUFFER
xm1 clkn clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm2 clkn clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm3 clki clkn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; drives the tail, five precharge gates and the delay
xm4 clki clkn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* STRONGARM
* A weak tail stretches the decision to about 2.5 ns, still far ahead of tr. It lowers the kickback
* into V2, and the transient step then resolves the regeneration.
xm10 tail clki vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 ; decision in about 2.5 ns
xm11 di1 vin tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 ; 4 um2, about 6 mV offset sigma for the pair
xm12 di2 vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xm13 outa outb di1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm14 outb outa di2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm15 outa outb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm16 outb outa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* precharge while clk is low
xm17 outa clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm18 outb clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm19 di1 clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm20 di2 clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* OUTPUT BUFFERS
* The SR latch must not load outa and outb directly. Its input capacitance depends on the state it
* holds, which gave more than 10 mV of hysteresis.
xm21 seta outa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm22 seta outa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xm23 setb outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm24 setb outb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68

* SR LATCH
* hold is high after vin < vref
xm30 hold seta vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm31 hold holdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm32 hold_p1 seta vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm33 hold holdn hold_p1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm34 holdn setb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm35 holdn hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm36 holdn_p1 setb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm37 holdn hold holdn_p1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* LOOP DELAY
* The ramp is precharged at once and discharged through the resistor, and the detector trips at
* about 0.36 VDDA over every corner. The timing capacitor is a gate rather than a MIM, because the
* rc corners move the MIM together with the poly resistor while the gate stays within 1 %.
xm40 ramp clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm41 ramp clki rtop vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xr40 rtop vss vss sky130_fd_pr__res_high_po w=0.35 l=138 ; about 140 kOhm, sets tr at typical
xm48 vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=7 ad=5 as=5 pd=21 ps=21 ; about 200 fF, in inversion above the trip point
xm42 trip ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; long pair, limits crowbar current on the slow ramp
xm43 trip ramp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=4 ad=0.35 as=0.35 pd=2.4 ps=2.4 ; ratio flattens the trip fraction over ss and ff
xm44 tripn trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm45 tripn trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm46 en tripn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm47 en tripn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* RELEASE FLOP
* The StrongARM keeps deciding in reset on V2 held at VCM, so its last decision there is set by its
* offset. The retiming latch is held by released instead of rstn. A low rstn clears released at once,
* and it rises only at the first rising clk edge after the release.
xm90 clk_late clki vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; long, opens the master well after the slave shuts
xm91 clk_late clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* master, set while clk is low
* clkn shuts the master before clki opens the slave, and clk_late opens it only after clki has
* fallen. A release in the high phase is then never passed on at the falling edge.
xm92 arm_setn clkn vss_b7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum, the flop settles within tr
xm93 vss_b7 clk_late vss_b8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm94 vss_b8 rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm95 arm_setn clkn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm96 arm_setn clk_late vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm97 arm_setn rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm98 armed arm_setn vss_b9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm99 vss_b9 armedn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm100 armed arm_setn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm101 armed armedn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm102 armedn armed vss_b10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm103 vss_b10 rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm104 armedn armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm105 armedn rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* slave, set while clki is high
xm106 release_setn armed vss_b11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm107 vss_b11 clki vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm108 release_setn armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm109 release_setn clki vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm110 released release_setn vss_b12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm111 vss_b12 releasedn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm112 released release_setn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm113 released releasedn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm114 releasedn released vss_b13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm115 vss_b13 rstn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm116 releasedn released vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm117 releasedn rstn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* RETIMING LATCH
* Transparent while en is high. A low released forces setn and qn high through their own gates, so q
* is low whatever state the latch powers up in.
xm50 setn hold vss_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm51 vss_b1 en vss_b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm52 vss_b2 released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm53 setn hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm54 setn en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm55 setn released vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm56 resetn holdn vss_b3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm57 vss_b3 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm58 resetn holdn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm59 resetn en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm60 q setn vss_b4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm61 vss_b4 qn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm62 q setn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm63 q qn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm64 qn resetn vss_b5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm65 vss_b5 q vss_b6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm66 vss_b6 released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm67 qn resetn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm68 qn q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm69 qn released vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* STEERING DRIVERS
* Each NOR takes the other output back through two slow inverters. An output rises only after the
* other has fallen and that delay has passed, so both steering gates are low for about 2 ns at every
* edge and the DAC Wilson mirrors always keep a path.
xm70 b qn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; 60 fF of switch gates and wire
xm71 b bbslow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm72 b_p1 qn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 ; series pair, sized for a rise near 1 ns
xm73 b bbslow b_p1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xm74 bb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm75 bb bslow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xm76 bb_p1 q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xm77 bb bslow bb_p1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13

* overlap delay
xm80 bmid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; long, sets the overlap
xm81 bmid b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm82 bslow bmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm83 bslow bmid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm84 bbmid bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm85 bbmid bb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm86 bbslow bbmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xm87 bbslow bbmid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends comparator
