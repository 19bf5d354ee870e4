* SUPPLIES AND CONTROLS
* RSTN low and CLK low, the state that the loop leaves at its release.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrstn rstn 0 0
vrange range 0 0
vclk clk_src 0 0
rclk clk_src clk 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100

* NORTON SOURCES
isig 0 iin 0
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p

xdut vdda vddd 0 iin iref vcm clk rstn range bs clkd urbsigma
cbs bs 0 20f
cclkd clkd 0 20f

.control
echo "# written by tools/model.tcl from model/char/reset.spice" > reset.txt
op
set supply = "$&v(vdda)"
destroy all
foreach range 0 1
  if $range = 1
    alter vrange dc = $supply
  end
  foreach fraction 0 0.5 1.0
    let current = $fraction * 5u * (1 + 9 * $range)
    alter isig dc = $&current
    op
    echo "reset $range $fraction $&v(xdut.v1) $&v(xdut.v2) $&v(xdut.s1) $&v(xdut.s2) $&v(bs)" >> reset.txt
    destroy all
  end
end
echo "end" >> reset.txt
.endc
.end
