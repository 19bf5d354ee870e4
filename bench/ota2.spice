ota2 loop gain of the second integrator with its real neighbours

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/mirror_array.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vsupplyota1 vdda vddaota1 0
vsupplyota2 vdda vddaota2 0
vsupplybias vdda vddabias 0
vcmsource vcmpin 0 1.3
rvcm vcmpin vcm 100
cvcmdecap vcm 0 20p ; on-chip decoupling
vrstn rstnpin 0 {vdd}
rrstn rstnpin rstn 50
vclk clkpin 0 0
rclk clkpin clk 50
vrange range 0 0

* STEERING STATE
* DAC1 is held on S1 (b = 1) and DAC2 is dumped into VCM.
vb b 0 {vdd}
vbb bb 0 0

* NORTON SOURCES
isignal 0 iin 1.85u ; 0.37 of full scale
riin iin 0 100meg
ciin iin 0 1p
ireference iref 0 5u
riref iref 0 100meg
ciref iref 0 1p

* MIRROR ARRAY AND BIAS
xarray iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
vsenseib ib ibbias 0
xbias ibbias vbp vbpc vbnc vbn vddabias 0 bias

* INTEGRATOR 1
xint1 s1 s1 v1 vcm rstn vbp vbpc vbnc vbn vddaota1 0 integrator1

* INTEGRATOR 2, BROKEN AT THE OTA INPUT, AND COMPARATOR
xint2 v1 s2 sense2 v2 vcm rstn vbp vbpc vbnc vbn vddaota2 0 integrator2
vprobe sense2 s2 dc 0 ac 1
iprobe 0 s2 dc 0 ac 0
xcomparator v2 vcm clk rstn bcomparator bbcomparator vdda 0 comparator ; outputs left open

* DC FEEDBACK
* A very large inductor from each output to its summing node closes the integrators at DC only,
* so the operating point sits near VCM. It resonates with C1 and C2 below 1 Hz, and the sweeps
* start at 10 Hz.
lhold1 v1 s1 1t
lhold2 v2 s2 1t

.control
save v(vdda) v(v2) v(s2) v(sense2) v(xint2.xota.tail) vprobe#branch vsupplyota1#branch vsupplyota2#branch vsupplybias#branch @m.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id] vsenseib#branch
op
let ota1_ua = vsupplyota1#branch*1e6
let ota2_ua = vsupplyota2#branch*1e6
let bias_ua = vsupplybias#branch*1e6
let ib_ua = vsenseib#branch*1e6
let centre_ua = @m.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let tail_vsd = v(vdda) - v(xint2.xota.tail)
let v2_v = v(v2)
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "bias_ua = $&bias_ua"
echo "ib_ua = $&ib_ua"
echo "centre_ua = $&centre_ua"
echo "tail_vsd = $&tail_vsd"
echo "v2_v = $&v2_v"

* TIAN PROBE
* Run 1 injects a voltage, run 2 a current. The open-loop gain is the OTA output over its input
* at 10 Hz in run 1, with the real loads in place.
ac dec 20 10 1g
let vs1 = v(s2)
let iprobe1 = vprobe#branch
let gain = v(v2)/v(sense2)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let vs2 = v(s2)
let iprobe2 = vprobe#branch
let q = 2*(ac1.iprobe1*vs2 - ac1.vs1*iprobe2) - ac1.vs1 - iprobe2
let loop = -1/(1 - 1/q)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fcross when loopdb=0 fall=1
meas ac phcross find loopdeg at=fcross
let pm_deg = 180 + phcross
let gain_db = db(abs(ac1.gain[0]))

echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
