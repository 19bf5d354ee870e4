* SUPPLIES AND RESET
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vload vdda_load 0 {vdd}
vrstn rstn_src 0 pwl(0 0 0.9u 0 0.902u {vdd})
rrstn rstn_src rstn 50

* CLOCK
* 2 MHz, rising edges at 1.1 us + k 0.5 us, 50 Ohm source
vclk clk_src 0 pulse(0 {vdd} 1.1u 2n 2n 248n 500n)
rclk clk_src clk 50

* INPUT
* Eight decisions of alternating sign at +-50 mV give the edge times. V2 then climbs from
* VCM - 3 mV to VCM + 3 mV and falls back, 0.1 mV a clock, so the two switching points give the
* offset and the hysteresis. Each step is taken half a clock ahead of its decision.
bstep step 0 v = floor((time - 1.1u) / 500n + 0.5)
bvin vin_src 0 v = {vcm} + (v(step) < 8 ? 0.05 * (2 * floor(v(step) / 2) - v(step) + 0.5) * 2 :
+ v(step) < 68 ? -0.003 + 1e-4 * (v(step) - 8) : 0.003 - 1e-4 * (v(step) - 68))
rvin vin_src vin 1k
vvref vref_src 0 {vcm}
rvref vref_src vref 1k

* COMPARATOR, OUTPUT SHIFTERS AND STEERING LOAD
xcmp vin vref clk rstn b bb vdda 0 comparator
xshift b bs vdda vddd 0 level_shifter
cbs bs 0 20f
xshiftclk clk clkd vdda vddd 0 level_shifter
cclkd clkd 0 20f
ibias1 pg1 0 5u
xmb1 pg1 pg1 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmc1 cs1 pg1 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xms1 s1 bb cs1 cs1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmv1 dump1 b cs1 cs1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
ibias2 pg2 0 0.4u
xmb2 pg2 pg2 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmc2 cs2 pg2 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xms2 s2 b cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmv2 dump2 bb cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
cwire_b b 0 30f
cwire_bb bb 0 30f
vs1 s1 0 {vcm}
vdump1 dump1 0 {vcm}
vs2 s2 0 {vcm}
vdump2 dump2 0 {vcm}

* SOLVER
* The default reltol resolves less than the 0.1 mV steps that the latch must decide.
.option reltol=1e-4

.control
save v(vdda) v(vddd) v(clk) v(b) v(bb) v(bs) v(clkd) v(vin) v(vref)
tran 0.05n 65.2u 0 0.5n
echo "# written by tools/model.tcl from model/char/comparator.spice" > comparator.txt
meas tran supply find v(vdda) at=1u
meas tran supplyd find v(vddd) at=1u
let half = supply / 2
let halfd = supplyd / 2
echo "supply $&supply" >> comparator.txt
let k = 0
while k < 128
  let edge = 1.1u + k * 500n
  let from = edge - 20n
  let check = edge + 200n
  meas tran vinput find v(vin) at=$&edge
  meas tran vreference find v(vref) at=$&edge
  meas tran bvalue find v(b) at=$&check
  echo "decision $&k $&vinput $&vreference $&bvalue" >> comparator.txt
  if k < 8
    meas tran tclk when v(clk)=$&half rise=1 td=$&from
    meas tran tb when v(b)=$&half cross=1 td=$&from
    meas tran tbb when v(bb)=$&half cross=1 td=$&from
    meas tran tbs when v(bs)=$&halfd cross=1 td=$&from
    meas tran tclkd when v(clkd)=$&halfd rise=1 td=$&from
    echo "edge $&k $&tclk $&tb $&tbb $&tbs $&tclkd" >> comparator.txt
  end
  let k = k + 1
end
echo "end" >> comparator.txt
.endc
.end
