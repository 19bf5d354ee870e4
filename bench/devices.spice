* unit device gate voltages for the S1 window
vsupply vdd 0 {vdd}

* MIRROR UNITS AS DIODES
iunitn 0 gaten 5u
xunitn gaten gaten 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=48 l=20 ad=24 as=24 pd=97 ps=97
iunitp gatep 0 5u
xunitp gatep gatep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 ad=48 as=48 pd=193 ps=193

.control
echo "# current_a vgs_n_v vsg_p_v" > devices.txt
foreach current 5e-6 1.85e-6 1.25e-6
  alter iunitn dc = $current
  alter iunitp dc = $current
  op
  let vgsn = v(gaten)
  let vsgp = v(vdd) - v(gatep)
  echo "$current $&vgsn $&vsgp" >> devices.txt
end
alter iunitn dc = 5e-6
alter iunitp dc = 5e-6
op
let vgs_n_v = v(gaten)
let vsg_p_v = v(vdd) - v(gatep)
echo "vgs_n_v = $&vgs_n_v"
echo "vsg_p_v = $&vsg_p_v"
.endc
.end
