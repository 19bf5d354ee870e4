DAC1 charge per transition into the first integrator, bit patterns through the real comparator
.param vcm=1.30
.param period=500n
.param first=1u
.param lead=4
.param count=32
.param segment={lead+count}

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrange range 0 0
vrstn rstn_src 0 pwl(0 0 {first-period/2} 0 {first-period/2+2n} {vdd})
rrstn rstn_src rstn 50
vclk clk_src 0 pulse(0 {vdd} {first} 2n 2n {period/2-2n} {period})
rclk clk_src clk 50

* SUMMING NODES AND VCM
* DAC1 drives the first integrator, as in the loop. S1 then sits off VCM in proportion to the
* current that OTA1 integrates, and the DAC1 output node meets that offset at every edge. A sink
* at S1 takes the mean current of each pattern, as the input does in the loop, so V1 stays in
* its swing. R2 is a plain load here, since its current comes from OTA1 and not through C1.
.param ibalance=5u
vs1 s1dac s1 0
xint1 s1 s1 v1 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator1
rload v1 vcm 1.5meg
bbalance s1 0 i = {ibalance} * v(mean)
vs2 s2 0 {vcm}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* NORTON SOURCES
isig 0 iin_src 0
rsig iin_src 0 100meg
csig iin_src 0 1p
vinmeas iin_src iin 0
iref iref_src 0 5u
rref iref_src 0 100meg
cref iref_src 0 1p
vrefmeas iref iref_src 0

* BIT PATTERN
* Segments of lead + count clocks each: all zeros, all ones, 0001, 0111, 0101, 0011. The bit
* decided at rising edge k is set half a clock earlier, so vin is steady at every decision.
bcycle cycle 0 v = floor((time - {first})/{period} + 0.5)
bsegment segment 0 v = floor(v(cycle)/{segment})
bphase phase 0 v = v(cycle) - 4*floor(v(cycle)/4)
bwant want 0 v = (v(segment) > 0.5 && v(segment) < 1.5) ? 1 :
+ (v(segment) > 1.5 && v(segment) < 2.5) ? (v(phase) > 2.5 ? 1 : 0) :
+ (v(segment) > 2.5 && v(segment) < 3.5) ? (v(phase) > 0.5 ? 1 : 0) :
+ (v(segment) > 3.5 && v(segment) < 4.5) ? v(phase) - 2*floor(v(phase)/2) :
+ (v(segment) > 4.5) ? floor(v(phase)/2) : 0
bmean mean 0 v = (v(segment) > 0.5 && v(segment) < 1.5) ? 1 : (v(segment) > 1.5 && v(segment) < 2.5) ? 0.25 :
+ (v(segment) > 2.5 && v(segment) < 3.5) ? 0.75 : (v(segment) > 3.5) ? 0.5 : 0
bvin vin_src 0 v = {vcm} + 0.1 - 0.2*v(want)
rvin vin_src vin 1k
vvref vref_src 0 {vcm}
rvref vref_src vref 1k

* RUN SETTINGS FOR THE MEASUREMENT
vfirstflag first_flag 0 {first}
vleadflag lead_flag 0 {lead}
vcountflag count_flag 0 {count}

* DEVICES UNDER TEST
.include spice/mirror_array.spice
.include spice/integrator1.spice
xdut iin iref s1dac s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias
xcmp vin vref clk rstn b bb vdda 0 comparator
xshift b bs vdda vddd 0 level_shifter
cbs bs 0 20f
cwire_b b 0 30f
cwire_bb bb 0 30f

* SOLVER
* Gear integration, because trapezoidal rings on the switch capacitances and every clock
* breakpoint then adds a random 0.1 fC to the window charge. The sub-fC remainder of the 30 fC
* gate-coupling packets needs reltol=1e-5 (1e-4 reads 0.12 fC high, 1e-6 about 0.03 fC low, with S1
* held by a source; into the real integrator 1e-6 read the 0101 charge 0.02 fC high at tt).
.option reltol=1e-5 method=gear

.tran 1n {first+6*segment*period} 0 5n

.control
save i(vs1) v(s1) v(b) v(want) v(vdda) v(first_flag) v(lead_flag) v(count_flag)
run

* WINDOWS
* Each window runs from a rising CLK edge, 40 ns ahead of a b edge, over the last count clocks of
* a segment. Every pattern repeats within count clocks, so the window holds whole bits and the
* settling tail lost at its end is the one carried in at its start.
let period = 500n
let first = v(first_flag)[0]
let lead = v(lead_flag)[0]
let count = v(count_flag)[0]
let segment = lead + count
let zeros_from = first + lead * period
let zeros_to = zeros_from + count * period
let ones_from = zeros_from + segment * period
let ones_to = ones_from + count * period
let quarter_from = ones_from + segment * period
let quarter_to = quarter_from + count * period
let three_from = quarter_from + segment * period
let three_to = three_from + count * period
let alternate_from = three_from + segment * period
let alternate_to = alternate_from + count * period
let pairs_from = alternate_from + segment * period
let pairs_to = pairs_from + count * period
let ones_quiet = ones_to - period + 150n

* PATTERN CHECK
* b is read 200 ns after each decision and compared with the bit asked for, over every clock.
let half_supply = v(vdda)[0] / 2
let bit_errors = 0
let cycle = 0
while cycle < 6 * segment
  let sample = first + cycle * period + 200n
  meas tran b_now find v(b) at=$&sample
  meas tran want_now find v(want) at=$&sample
  let bit_errors = bit_errors + ((b_now gt half_supply) ne (want_now gt 0.5))
  let cycle = cycle + 1
end

* CHARGE INTO S1
meas tran q_zeros integ i(vs1) from=$&zeros_from to=$&zeros_to
meas tran q_ones integ i(vs1) from=$&ones_from to=$&ones_to
meas tran q_quarter integ i(vs1) from=$&quarter_from to=$&quarter_to
meas tran q_three integ i(vs1) from=$&three_from to=$&three_to
meas tran q_alternate integ i(vs1) from=$&alternate_from to=$&alternate_to
meas tran q_pairs integ i(vs1) from=$&pairs_from to=$&pairs_to
meas tran i_static find i(vs1) at=$&ones_quiet
meas tran s1_low min v(s1) from=$&zeros_from to=$&pairs_to
meas tran s1_high max v(s1) from=$&zeros_from to=$&pairs_to

* TRANSITION ERROR
* Each pattern's charge less that of its ones and zeros at the all-ones and all-zeros levels, per
* pulse. Zero bits are charged at the all-zeros level, so leakage into S1 does not show up as a
* transition error that grows with the pulse length. 0001 and 0111 hold one pulse in four at a
* mean of 0.25 and 0.75, so their difference is the part that follows the input.
let idac = q_ones / (count * period)
let per_zero = q_zeros / count
let per_one = q_ones / count
let dq_0001 = (q_quarter - count / 4 * per_one - 3 * count / 4 * per_zero) / (count / 4)
let dq_0111 = (q_three - 3 * count / 4 * per_one - count / 4 * per_zero) / (count / 4)
let dq_0101 = (q_alternate - count / 2 * per_one - count / 2 * per_zero) / (count / 2)
let dq_0011 = (q_pairs - count / 2 * per_one - count / 2 * per_zero) / (count / 4)
let idac_ua = 1e6 * idac
let dq_0001_fc = 1e15 * dq_0001
let dq_0111_fc = 1e15 * dq_0111
let dq_0101_fc = 1e15 * dq_0101
let dq_0011_fc = 1e15 * dq_0011
let dq_slope_fc = 1e15 * (dq_0111 - dq_0001) / 0.5
let dq_spread_fc = dq_0101_fc - dq_0011_fc
let q_zero_fc = 1e15 * q_zeros
let ones_check_ppm = 1e6 * (q_ones / (i_static * count * period) - 1)
let s1_span_mv = 1e3 * (s1_high - s1_low)

echo "bit_errors = $&bit_errors"
echo "idac_ua = $&idac_ua"
echo "dq_0001_fc = $&dq_0001_fc"
echo "dq_0111_fc = $&dq_0111_fc"
echo "dq_0101_fc = $&dq_0101_fc"
echo "dq_0011_fc = $&dq_0011_fc"
echo "dq_slope_fc = $&dq_slope_fc"
echo "dq_spread_fc = $&dq_spread_fc"
echo "q_zero_fc = $&q_zero_fc"
echo "ones_check_ppm = $&ones_check_ppm"
echo "s1_span_mv = $&s1_span_mv"
.endc
.end
