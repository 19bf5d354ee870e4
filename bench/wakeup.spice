* wake-up of the DAC and the bias lines after the supply ramp, RSTN held low
.param range=0
.param level=0.37
.param fullscale={5u*(1+9*range)}
.param ramp=4u
.param span=36u
.param window=2u
.param sink=0
.param sink_gate=1.252

* SUPPLIES, RAMPED WITH RSTN LOW
vdda vdda_pin 0 pwl(0 0 {ramp} {vdd})
vddameas vdda_pin vdda 0
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* CONTROL PINS
* CLK is held low, so that the VCM pin carries the dumped DAC1 current and nothing else.
vrstn rstn_src 0 0
rrstn rstn_src rstn 50
vrange range_src 0 pwl(0 0 {ramp} {range*vdd})
rrange range_src range 50
vclk clk_src 0 0
rclk clk_src clk 50
vvcm vcm_src 0 pwl(0 0 {ramp} 1.30)
rvcm vcm_src vcm_meter 100
vvcmmeas vcm_meter vcm 0

* NORTON SOURCES, RAMPED WITH VDDA
isig 0 iin_src pwl(0 0 {ramp} {level*fullscale})
rsig iin_src 0 100meg
csig iin_src 0 1p
vinmeas iin_src iin 0
iref iref_src 0 pwl(0 0 {ramp} {5u*(1-sink)})
rref iref_src 0 100meg
cref iref_src 0 1p
vrefmeas iref iref_src 0

* KIT SINK ON IREF, AS IN THE DC BENCH
vsinkgate sink_gate_src 0 pwl(0 0 {ramp} {sink*sink_gate})
rsinkgate sink_gate_src sink_gate 10k
xsink iref_src sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 ; near its zero temperature point, 5 uA at tt, -15 % at ss_cold and +12 % at ff_hot

* RUN SETTINGS FOR THE MEASUREMENT
vrampflag ramp_flag 0 {ramp}
vspanflag span_flag 0 {span}
vwindowflag window_flag 0 {window}

* DEVICE UNDER TEST
.include spice/mirror_array.spice
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/urbsigma.spice
xdut vdda vddd 0 iin iref vcm clk rstn range bs clkd urbsigma
cbs bs 0 20f
cclkd clkd 0 20f

.tran 2n {ramp+span}

.control
save v(ramp_flag) v(span_flag) v(window_flag) v(iref) i(vrefmeas) i(vddameas) i(vvcmmeas) v(xdut.ib) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) @m.xdut.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id]
run

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
let dac1_ua = -1e6 * i(vvcmmeas)
wrdata wakeup_wave.txt v(iref) v(xdut.ib) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) dac1_ua

let ramp = v(ramp_flag)[0]
let stop = ramp + v(span_flag)[0]
let from = stop - v(window_flag)[0]

* FINAL VALUES
* The DAC1 output is the current that RSTN dumps into VCM. The centring sink is read as the
* current of its lowest device.
let dac = -i(vvcmmeas)
let centre = @m.xdut.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran dac_final avg dac from=$&from to=$&stop
meas tran centre_final avg centre from=$&from to=$&stop
meas tran iref_v avg v(iref) from=$&from to=$&stop
meas tran iref_final avg i(vrefmeas) from=$&from to=$&stop
meas tran idd_peak max i(vddameas) from=0 to=$&stop
meas tran ib_final avg v(xdut.ib) from=$&from to=$&stop
meas tran vbp_final avg v(xdut.vbp) from=$&from to=$&stop
meas tran vbpc_final avg v(xdut.vbpc) from=$&from to=$&stop
meas tran vbnc_final avg v(xdut.vbnc) from=$&from to=$&stop
meas tran vbn_final avg v(xdut.vbn) from=$&from to=$&stop

* ERRORS IN UNITS OF THEIR TOLERANCE
* DAC1 within 0.1 %, the centring sink within 1 %, every bias line within 1 mV.
let dac_error = abs(dac - dac_final) / (1e-3 * abs(dac_final))
let centre_error = abs(centre - centre_final) / (1e-2 * abs(centre_final))
let bias_error = abs(v(xdut.ib) - ib_final) / 1e-3
let line_error = abs(v(xdut.vbp) - vbp_final) / 1e-3
let bias_error = (bias_error + line_error + abs(bias_error - line_error)) / 2
let line_error = abs(v(xdut.vbpc) - vbpc_final) / 1e-3
let bias_error = (bias_error + line_error + abs(bias_error - line_error)) / 2
let line_error = abs(v(xdut.vbnc) - vbnc_final) / 1e-3
let bias_error = (bias_error + line_error + abs(bias_error - line_error)) / 2
let line_error = abs(v(xdut.vbn) - vbn_final) / 1e-3
let bias_error = (bias_error + line_error + abs(bias_error - line_error)) / 2
let bias_error = (bias_error + centre_error + abs(bias_error - centre_error)) / 2
let worst_error = (bias_error + dac_error + abs(bias_error - dac_error)) / 2

* SETTLING TIMES FROM THE END OF THE RAMP
* Each is the last time that its error leaves the tolerance. The final window must itself
* hold within a quarter of the tolerance, or the run was too short and no figure is given.
meas tran window_error max worst_error from=$&from to=$&stop
let settled = window_error lt 0.25
meas tran dac_peak max dac_error from=$&ramp to=$&stop
meas tran bias_peak max bias_error from=$&ramp to=$&stop
let dac_us = 0
let bias_us = 0
if dac_peak gt 1
  meas tran dac_last when dac_error=1 cross=last from=$&ramp to=$&stop
  let dac_us = (dac_last - ramp) * 1e6
end
if bias_peak gt 1
  meas tran bias_last when bias_error=1 cross=last from=$&ramp to=$&stop
  let bias_us = (bias_last - ramp) * 1e6
end
let wake_us = (dac_us + bias_us + abs(dac_us - bias_us)) / 2
let dac_ua = dac_final * 1e6
let iref_ua = iref_final * 1e6
let centre_na = centre_final * 1e9
let idd_peak_ma = idd_peak * 1e3
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"
echo "idd_peak_ma = $&idd_peak_ma"
echo "dac_ua = $&dac_ua"
echo "centre_na = $&centre_na"
if settled
  echo "dac_us = $&dac_us"
  echo "bias_us = $&bias_us"
  echo "wake_us = $&wake_us"
else
  echo "wakeup: still moving in the final window (worst error $&window_error tolerances)"
end
.endc
.end
