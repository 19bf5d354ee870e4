* whole modulator on transistors fed the specification's tone, noise-free, for the linearity record
* The dc bench's top level and start (supply ramp, RSTN held low to 12 us, 1 pF at IIN), with a
* tone of -6 dBFS about midscale from the first clock: 200 clocks to settle, then 4096 recorded.
* Bin 4 of the record is 1953.125 Hz, the bin nearest the specification's 2 kHz; the Hann window
* holds a tone on its bin to the bin and one either side. Devices make no noise in a transient.
.param range=0
.param fullscale={5u*(1+9*range)}
.param ramp=4u
.param release=12u
.param lead=250n
.param first={release+lead}
.param period=500n
* tools/model.tcl runs its record from the settle, count, tone_bin, mean and amplitude lines here
.param settle=200
.param count=4096
.param tone_bin=4
.param tone_hz={tone_bin/(count*period)}
.param mean=0.5
.param amplitude=0.25

* SUPPLIES, RAMPED WITH RSTN LOW
vdda vdda_pin 0 pwl(0 0 {ramp} {vdd})
vddameas vdda_pin vdda 0
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* CONTROL PINS
vrstn rstn_src 0 pwl(0 0 {release} 0 {release+2n} {vdd})
rrstn rstn_src rstn 50
vrange range_src 0 pwl(0 0 {ramp} {range*vdd})
rrange range_src range 50
vclk clk_src 0 pulse(0 {vdd} {first-4*period} 2n 2n {period/2-2n} {period})
rclk clk_src clk 50
vvcm vcm_src 0 pwl(0 0 {ramp} 1.30)
rvcm vcm_src vcm 100

* NORTON SOURCES, RAMPED WITH VDDA
* The tone starts at the first clock with its phase at zero, so the input is continuous.
isig 0 iin_src pwl(0 0 {ramp} {mean*fullscale})
itone 0 iin_src sin(0 {amplitude*fullscale} {tone_hz} {first})
rsig iin_src 0 100meg
csig iin_src 0 1p
vinmeas iin_src iin 0
iref iref_src 0 pwl(0 0 {ramp} 5u)
rref iref_src 0 100meg
cref iref_src 0 1p
vrefmeas iref iref_src 0

* RUN SETTINGS FOR THE MEASUREMENT
vfirstflag first_flag 0 {first}
vsettleflag settle_flag 0 {settle}
vcountflag count_flag 0 {count}
vbinflag bin_flag 0 {tone_bin}
vvdddflag vddd_flag 0 {vddd}

* DEVICE UNDER TEST
.include spice/mirror_array.spice
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/urbsigma.spice
xdut vdda vddd 0 iin iref vcm clk rstn range bs clkd urbsigma
cbs bs 0 20f
cclkd clkd 0 20f

* SOLVER
* reltol 1e-4: at the default 1e-3 numerical harmonics near -70 dBc enter a whole-loop tone
* (signoff notes). KLU and the 2 ns step limit as in the dc bench.
.options reltol=1e-4 klu
.tran 2n {first+(settle+count)*period+50n} 0 1.999n

.control
save v(first_flag) v(settle_flag) v(count_flag) v(bin_flag) v(vddd_flag) v(bs) v(xdut.v1) v(xdut.v2)
run
let first = v(first_flag)[0]
let period = 500n
let start = first + v(settle_flag)[0] * period
let stop = first + (v(settle_flag)[0] + v(count_flag)[0]) * period
meas tran v1_min min v(xdut.v1) from=$&start to=$&stop
meas tran v1_max max v(xdut.v1) from=$&start to=$&stop
meas tran v2_min min v(xdut.v2) from=$&start to=$&stop
meas tran v2_max max v(xdut.v2) from=$&start to=$&stop

* BS over the record, read by tools/looptone.tcl at each falling CLK edge plus 1 ns
let first_value = v(first_flag)[0]
let settle_value = v(settle_flag)[0]
let count_value = v(count_flag)[0]
let bin_value = v(bin_flag)[0]
let vddd_value = v(vddd_flag)[0]
echo "# written by bench/looptone.spice" > looptone.txt
echo "first $&first_value" >> looptone.txt
echo "period 5e-07" >> looptone.txt
echo "settle $&settle_value" >> looptone.txt
echo "count $&count_value" >> looptone.txt
echo "bin $&bin_value" >> looptone.txt
echo "vddd $&vddd_value" >> looptone.txt
set wr_singlescale
wrdata looptone_bs.txt v(bs)
.endc
.end
