.subckt bias ib vbp vbpc vbnc vbn vdda vss

* INPUT DIODE
xdiode ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 ; 5 uA at the folding sink density

* TAIL GATE LINE
xtailpull vbp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 ; 1:1 with the input diode
xtaildiode vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10.67 l=2 ad=5.34 as=5.34 pd=22.34 ps=22.34 ; 5 uA at the OTA tail density

* FOLDING SINK GATE LINE
xsinkfeed sinkfeed vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10.67 l=2 ad=5.34 as=5.34 pd=22.34 ps=22.34 ; 1:1 with the tail diode
xsinkfeedcasc vbn vbpc sinkfeed vdda sky130_fd_pr__pfet_g5v0d10v5 w=10.67 l=1 ad=5.34 as=5.34 pd=22.34 ps=22.34 ; holds the feed near the OTA tail drain voltage
xsinkcasc vbn vbnc sinkref vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17 ; replica of the OTA cascode density
xsinkdiode sinkref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 ; same drain voltage as the OTA folding sinks

* N CASCODE GATE
xncfeed vbnc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.33 l=2 ad=2.67 as=2.67 pd=11.66 ps=11.66 ; 2.5 uA
xncdiode vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.5 as=0.5 pd=3 ps=3 ; strong inversion near its zero temperature point, sets 0.3 to 0.5 V on the sinks

* P CASCODE GATE
xpcpull vbpc ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; 2.5 uA
xpcdiode vbpc vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 ; strong inversion near its zero temperature point, sets 0.4 to 0.6 V on the mirror

.ends bias
