* whole modulator, DC input, weighted bitstream mean
.param range=0
.param level=0.37
.param fullscale={5u*(1+9*range)}
.param ramp=4u
.param overload=0
.param release=12u
.param lead=250n
.param hold={1n+overload*(release+18u-ramp)}
.param first={release+lead+overload*20u}
.param period=500n
.param step=0
.param step_level=0.05
.param step_low={level+step*(step_level-level)}
.param step_down={first+96.25*period}
.param step_up={first+193.25*period}
.param wave=0
.param start_current={level*fullscale+overload*(2-level)*fullscale}
.param sink=0
.param sink_gate=1.252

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
isig 0 iin_src pwl(0 0 {ramp} {start_current} {ramp+hold} {start_current} {ramp+hold+100n} {level*fullscale}
+ {step_down} {level*fullscale} {step_down+100n} {step_low*fullscale}
+ {step_up} {step_low*fullscale} {step_up+100n} {level*fullscale})
rsig iin_src 0 100meg
csig iin_src 0 1p
vinmeas iin_src iin 0
iref iref_src 0 pwl(0 0 {ramp} {5u*(1-sink)})
rref iref_src 0 100meg
cref iref_src 0 1p
vrefmeas iref iref_src 0

* KIT SINK ON IREF
* With sink=1 the Norton source is off and IREF is drawn by an nfet whose gate voltage gives 5 uA
* at tt. The full scale then moves with the corner, and the measurement takes the pin current.
vsinkgate sink_gate_src 0 pwl(0 0 {ramp} {sink*sink_gate})
rsinkgate sink_gate_src sink_gate 10k
xsink iref_src sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 ; near its zero temperature point, 5 uA at tt, -15 % at ss_cold and +12 % at ff_hot

* RUN SETTINGS FOR THE MEASUREMENT
vrangeflag range_flag 0 {range}
vvdddflag vddd_flag 0 {vddd}
vfirstflag first_flag 0 {first}
vstepflag step_flag 0 {step}
vwaveflag wave_flag 0 {wave}

* DEVICE UNDER TEST
.include spice/mirror_array.spice
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/urbsigma.spice
xdut vdda vddd 0 iin iref vcm clk rstn range bs clkd urbsigma
cbs bs 0 20f
cclkd clkd 0 20f

* WRONG INITIAL STATE
* The retiming latch starts at b = 1 and V2 starts low, the state that locks the bias chain
* unless RSTN holds b = 0 through the ramp.
.ic v(xdut.xcmp.hold)=1 v(xdut.xcmp.holdn)=0 v(xdut.xcmp.q)=1 v(xdut.xcmp.qn)=0 v(xdut.v2)=0

* SOLVER
* KLU, which this ngspice has but uses only when asked: a run at 0.05 FS in the 5 uA range at tt
* took 75 s against 102 s with Sparse. The run is bound by device evaluation at the time points
* that the step limit forces (35866 points in 60 us, two thirds of the time in matrix loads), but
* the limit stays: with 10 ns the figure at 0.5 FS in the 50 uA range read 1.64 %FS against
* 0.03 %FS at reltol 1e-4, where 2 ns read 0.07 %FS (design notes, "Solver of the dc bench").
* The limit sits just under the 2 ns output step. With the loop quiet before the first clock,
* steps of exactly 2 ns landed under an attosecond short of the clock breakpoint, and ngspice
* stopped with "timestep too small".
.options klu
.tran 2n {first+(96+194*step)*period+50n} 0 1.999n
* Step runs take reltol 1e-4: at 1e-3 the 50 uA step down read 0.08 %FS, at 1e-4 and 1e-5 0.46 (step bench, tt).
.csparam step_run={step}

.control
save v(range_flag) v(vddd_flag) v(first_flag) v(step_flag) v(wave_flag) v(rstn) v(xdut.b) v(iin) v(vdda) v(bs) v(clk) i(vinmeas) i(vrefmeas) i(vddameas) v(xdut.s1) v(xdut.s2) v(xdut.v1) v(xdut.v2) v(vcm)
if step_run > 0.5
  option reltol=1e-4
end
run
let first = v(first_flag)[0]
let period = 500n
let start = first + 32 * period
let stop = first + 96 * period
meas tran iin_avg avg i(vinmeas) from=$&start to=$&stop
meas tran iref_avg avg i(vrefmeas) from=$&start to=$&stop
meas tran idd_avg avg i(vddameas) from=$&start to=$&stop
meas tran v1_min min v(xdut.v1) from=$&start to=$&stop
meas tran v1_max max v(xdut.v1) from=$&start to=$&stop
meas tran v2_min min v(xdut.v2) from=$&start to=$&stop
meas tran v2_max max v(xdut.v2) from=$&start to=$&stop
meas tran v1_min_release min v(xdut.v1) from=$&first to=$&stop
meas tran v1_max_release max v(xdut.v1) from=$&first to=$&stop
meas tran v2_min_release min v(xdut.v2) from=$&first to=$&stop
meas tran v2_max_release max v(xdut.v2) from=$&first to=$&stop
let s1_error = abs(v(xdut.s1) - v(vcm))
let s2_error = abs(v(xdut.s2) - v(vcm))
meas tran s1_dev max s1_error from=$&start to=$&stop
meas tran s2_dev max s2_error from=$&start to=$&stop
let idd_ma = idd_avg * 1e3
let s1_dev_mv = s1_dev * 1e3
let s2_dev_mv = s2_dev * 1e3
let iin_over = v(iin) - v(vdda)
meas tran iin_over_vdda_v max iin_over
echo "idd_ma = $&idd_ma"
echo "s1_dev_mv = $&s1_dev_mv"
echo "s2_dev_mv = $&s2_dev_mv"

* LOOP NODES FOR PLOTS
if v(wave_flag)[0] > 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata dc_wave.txt v(xdut.v1) v(xdut.v2) v(xdut.s1) v(xdut.s2) v(xdut.b) v(rstn)
end

* BITSTREAM AT THE FALLING CLK EDGES
let range_value = v(range_flag)[0]
let vddd_value = v(vddd_flag)[0]
echo "# written by bench/dc.spice" > dc.txt
echo "range $&range_value" >> dc.txt
echo "vddd $&vddd_value" >> dc.txt
echo "iin $&iin_avg" >> dc.txt
echo "iref $&iref_avg" >> dc.txt
let bit_index = 0
while bit_index < 64
  let sample = start + bit_index * period + period / 2 + 1n
  meas tran bsv find v(bs) at=$&sample
  echo "bit $&bit_index $&bsv" >> dc.txt
  let bit_index = bit_index + 1
end

* STEPS
* With step=1 the input falls to step_level 96 clocks after the first edge and comes back 97
* clocks later. Each step gets 32 settling clocks after the next rising edge and a window of its
* own in the format of dc.txt; the V1 and V2 extremes run from the step to the end of its window.
if v(step_flag)[0] > 0.5
  let window = 1
  while window < 3
    if window = 1
      set name = down
      set file = step_down.txt
    else
      set name = up
      set file = step_up.txt
    end
    let step_time = first + (96.25 + 97 * (window - 1)) * period
    let start = first + (129 + 97 * (window - 1)) * period
    let stop = start + 64 * period
    meas tran iin_window avg i(vinmeas) from=$&start to=$&stop
    meas tran iref_window avg i(vrefmeas) from=$&start to=$&stop
    meas tran v1_min_{$name} min v(xdut.v1) from=$&step_time to=$&stop
    meas tran v1_max_{$name} max v(xdut.v1) from=$&step_time to=$&stop
    meas tran v2_min_{$name} min v(xdut.v2) from=$&step_time to=$&stop
    meas tran v2_max_{$name} max v(xdut.v2) from=$&step_time to=$&stop
    echo "# written by bench/dc.spice" > $file
    echo "range $&range_value" >> $file
    echo "vddd $&vddd_value" >> $file
    echo "iin $&iin_window" >> $file
    echo "iref $&iref_window" >> $file
    let bit_index = 0
    while bit_index < 64
      let sample = start + bit_index * period + period / 2 + 1n
      meas tran bsv find v(bs) at=$&sample
      echo "bit $&bit_index $&bsv" >> $file
      let bit_index = bit_index + 1
    end
    let window = window + 1
  end
end
.endc
.end
