comparator and level shifter edge timing, decisions and reset

* SUPPLIES
* VDDA and VDDD ramp from 0 V over 10 us with RSTN held low.
vdda_src vdda_s 0 pwl(0 0 10u {vdd})
vidd vdda_s vdda 0
vddd_src vddd 0 pwl(0 0 10u {vddd})
vload vdda_load 0 {vdd}

* CLOCK
* 2 MHz, rising edges at 0.1 us + k 0.5 us, swinging to the ramping VDDA, 50 Ohm source
vclk_unit clk_unit 0 pulse(0 1 100n 2n 2n 248n 500n)
bclk clk_s 0 v = v(vdda) * v(clk_unit)
rclk clk_s clk 50

* RESET
vrstn rstn_s 0 pwl(0 0 12.45u 0 12.452u {vdd})
rrstn rstn_s rstn 50

* INPUTS
* V2 - VCM steps every clock between decisions. It sits at -200 mV during the ramp, which asks for
* b = 1, then alternates sign so that every decision is a transition.
.param vcm = 1.3
vvref vref_s 0 {vcm}
rvref vref_s vref 1k
vvin vin_s 0 pwl(0 {vcm-0.2}
+ 12.45u {vcm-0.2} 12.46u {vcm-0.001}
+ 12.95u {vcm-0.001} 12.96u {vcm+0.001}
+ 13.45u {vcm+0.001} 13.46u {vcm-0.010}
+ 13.95u {vcm-0.010} 13.96u {vcm+0.010}
+ 14.45u {vcm+0.010} 14.46u {vcm-0.100}
+ 14.95u {vcm-0.100} 14.96u {vcm+0.100}
+ 15.45u {vcm+0.100} 15.46u {vcm-0.300}
+ 15.95u {vcm-0.300} 15.96u {vcm+0.300}
+ 16.45u {vcm+0.300} 16.46u {vcm-0.001}
+ 16.95u {vcm-0.001} 16.96u {vcm+0.300}
+ 17.45u {vcm+0.300} 17.46u {vcm-0.010}
+ 17.95u {vcm-0.010} 17.96u {vcm+0.100}
+ 18.45u {vcm+0.100} 18.46u {vcm-0.100}
+ 18.95u {vcm-0.100} 18.96u {vcm+0.010}
+ 19.45u {vcm+0.010} 19.46u {vcm-0.300}
+ 19.95u {vcm-0.300} 19.96u {vcm+0.001})
rvin vin_s vin 1k

* DEVICES UNDER TEST
xcmp vin vref clk rstn b bb vdda 0 comparator
xls b bs vdda vddd 0 level_shifter
cbs bs 0 20f
xlsclk clk clkd vdda vddd 0 level_shifter
cclkd clkd 0 20f

* STEERING PAIRS
* Stand-ins for DAC1 (5 uA) and DAC2 (0.4 uA), each fed by a pfet current source, with wire estimates
ibias1 pg1 0 5u
xmb1 pg1 pg1 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmc1 cs1 pg1 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xms1 s1 bb cs1 cs1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmv1 vcm1 b cs1 cs1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
ibias2 pg2 0 0.4u
xmb2 pg2 pg2 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmc2 cs2 pg2 vdda_load vdda_load sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xms2 s2 b cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmv2 vcm2 bb cs2 cs2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
cwire_b b 0 20f
cwire_bb bb 0 20f
vs1 s1 0 1.35
vvcm1 vcm1 0 1.35
vs2 s2 0 1.35
vvcm2 vcm2 0 1.35

* SOLVER
* With the default reltol the +1 mV decision after -300 mV came out wrong, since the solver
* tolerance is larger than the imbalance that the latch starts to regenerate from.
.option reltol=1e-4

* WRONG INITIAL STATE
* Latch nodes start in the b = 1 state before the supply comes up.
.ic v(xcmp.hold)=1 v(xcmp.holdn)=0 v(xcmp.q)=1 v(xcmp.qn)=0

.control
save v(vdda) v(vddd) v(clk) v(b) v(bb) v(bs) v(clkd) v(cs1) i(vidd)
tran 0.05n 20.6u 0 0.5n

* RESET THROUGH THE RAMP
meas tran vsupply find v(vdda) at=20u
meas tran vsupplyd find v(vddd) at=20u
let vh = vsupply/2
let vhd = vsupplyd/2
let inreset = time lt 12.45u
let bexcess = (v(b) - v(vdda)/4) * inreset
let b_reset_mv = 1000*vecmax(v(b)*inreset*(v(vdda) gt 1))
meas tran bb_end find v(bb) at=12.4u
let reset_ok = (vecmax(bexcess) lt 0.1) and (bb_end gt 0.9*vsupply)

* DECISIONS AND EDGES
compose wantb values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let ndec = 16
let tr = vector(ndec)
let bsd = vector(ndec)
let skew = vector(ndec)
let clkdd = vector(ndec)
let ovl = vector(ndec)
let ok = vector(ndec)
let trup = vector(ndec/2)
let trdown = vector(ndec/2)
let k = 0
while k lt ndec
  let tfrom = 12.6u + k*0.5u - 20n
  let tcheck = 12.6u + k*0.5u + 200n
  meas tran tclk when v(clk)=$&vh rise=1 td=$&tfrom
  meas tran tb when v(b)=$&vh cross=1 td=$&tfrom
  meas tran tbb when v(bb)=$&vh cross=1 td=$&tfrom
  meas tran tbs when v(bs)=$&vhd cross=1 td=$&tfrom
  meas tran tclkd when v(clkd)=$&vhd rise=1 td=$&tfrom
  meas tran bval find v(b) at=$&tcheck
  let tr[k] = (tb + tbb)/2 - tclk
  let bsd[k] = tbs - tclk
  let clkdd[k] = tclkd - tclk
  let skew[k] = tbs - tclkd
  let ovl[k] = (tb - tbb)*(2*wantb[k] - 1)
  let got = bval gt vh
  let ok[k] = wantb[k] eq got
  let half = floor(k/2)
  if wantb[k] eq 1
    let trup[half] = tr[k]
  else
    let trdown[half] = tr[k]
  end
  let k = k + 1
end

let tr_ns = 1e9*mean(tr)
let edge_spread_ps = 1e12*(vecmax(tr) - vecmin(tr))
let spread_up = vecmax(trup) - vecmin(trup)
let spread_down = vecmax(trdown) - vecmin(trdown)
let input_spread_ps = 1e12*((spread_up + spread_down + abs(spread_up - spread_down))/2)
let decision_ok = vecmin(ok)
let overlap_ns = 1e9*vecmin(ovl)
let bs_delay_ns = 1e9*mean(bsd)
let clkd_delay_ns = 1e9*mean(clkdd)
let skew_min_ns = 1e9*vecmin(skew)
let skew_max_ns = 1e9*vecmax(skew)

* BOTH GATES HIGH
let after = time gt 12.5u
let lower = (v(b) + v(bb) - abs(v(b) - v(bb)))/2
let both_high = vecmax(lower*after) gt vh

* SUPPLY CURRENT
meas tran iavg avg i(vidd) from=12.48u to=20.48u
let idd_ua = 1e6*iavg

print tr*1e9 bsd*1e9 skew*1e9 ovl*1e9 ok
echo "tr_ns = $&tr_ns"
echo "edge_spread_ps = $&edge_spread_ps"
echo "input_spread_ps = $&input_spread_ps"
echo "decision_ok = $&decision_ok"
echo "overlap_ns = $&overlap_ns"
echo "both_high = $&both_high"
echo "bs_delay_ns = $&bs_delay_ns"
echo "clkd_delay_ns = $&clkd_delay_ns"
echo "skew_min_ns = $&skew_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "idd_ua = $&idd_ua"
echo "reset_ok = $&reset_ok"
echo "b_reset_mv = $&b_reset_mv"
.endc
.end
