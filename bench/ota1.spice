ota1 loop gain of the first integrator with its real neighbours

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
* DAC1 is held on S1 (b = 1), which puts the heavier load on the summing node.
vb b 0 {vdd}
vbb bb 0 0

* NORTON SOURCES
isignal 0 iinnorton 1.85u ; 0.37 of full scale
riin iinnorton 0 100meg
ciin iinnorton 0 1p
vsenseiin iinnorton iin 0
ireference irefnorton 0 5u
riref irefnorton 0 100meg
ciref irefnorton 0 1p
vsenseiref iref irefnorton 0

* MIRROR ARRAY AND BIAS
xarray iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
vsenseib ib ibbias 0
xbias ibbias vbp vbpc vbnc vbn vddabias 0 bias

* INTEGRATOR 1, BROKEN AT THE OTA INPUT
xint1 s1 sense1 v1 vcm rstn vbp vbpc vbnc vbn vddaota1 0 integrator1
vprobe sense1 s1 dc 0 ac 0
iprobe 0 s1 dc 0 ac 0

* INTEGRATOR 2 AND COMPARATOR
* S2 is held at VCM by a source, as the running loop holds it in band, so that R2 loads V1 in
* full down to the first point of the sweep. The source returns to the pin side of RVCM, because
* R2's signal current through RVCM would move OTA1's reference input and spoil the reading.
xint2 v1 s2 sense2 v2 vcm rstn vbp vbpc vbnc vbn vddaota2 0 integrator2
vholds2 s2 vcmpin 0
xcomparator v2 vcm clk rstn bcomparator bbcomparator vdda 0 comparator ; outputs left open

* DC FEEDBACK
* A very large inductor from V1 to S1 closes the first integrator at DC only, so the operating
* point sits near VCM. It resonates with C1 below 1 Hz, and the sweeps start at 10 Hz. OTA2 is
* closed the same way on its own input, which the capacitor holds at VCM for AC.
lhold1 v1 s1 1t
lhold2 v2 sense2 1t
csense2 sense2 vcmpin 1u

* GM FIXTURE
* A second OTA1 cell with its output held at VCM gives the short-circuit transconductance,
* which is the gm of its input pair less the small loss at the folding nodes.
xotagm vcm gmin gmout vbp vbpc vbnc vbn vdda 0 ota k=8.4 ; same k as OTA1
vgmin gmin vcm dc 0 ac 1
vgmout gmout 0 1.3

.control
save v(vdda) v(v1) v(s1) v(sense1) v(xint1.xota.tail) vprobe#branch vgmout#branch vsupplyota1#branch vsupplyota2#branch vsupplybias#branch @m.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id] vsenseib#branch vsenseiin#branch vsenseiref#branch
op
let ota1_ua = vsupplyota1#branch*1e6
let ota2_ua = vsupplyota2#branch*1e6
let bias_ua = vsupplybias#branch*1e6
let ib_ua = vsenseib#branch*1e6
let centre_ua = @m.xarray.xdac.xcentre.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let iin_ua = vsenseiin#branch*1e6
let iref_ua = vsenseiref#branch*1e6
let tail_vsd = v(vdda) - v(xint1.xota.tail)
let v1_v = v(v1)
let s1_v = v(s1)
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "bias_ua = $&bias_ua"
echo "ib_ua = $&ib_ua"
echo "centre_ua = $&centre_ua"
echo "iin_ua = $&iin_ua"
echo "iref_ua = $&iref_ua"
echo "tail_vsd = $&tail_vsd"
echo "v1_v = $&v1_v"
echo "s1_v = $&s1_v"

* GM
ac lin 1 10 10
let gm_ms = abs(vgmout#branch)*1e3

* TIAN PROBE
* Run 1 injects a voltage, run 2 a current. The open-loop gain is the OTA output over its input
* at 10 Hz in run 1, with the real loads in place.
alter vgmin acmag = 0
alter vprobe acmag = 1
ac dec 20 10 1g
let vs1 = v(s1)
let iprobe1 = vprobe#branch
let gain = v(v1)/v(sense1)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let vs2 = v(s1)
let iprobe2 = vprobe#branch
* C1 sets the first integrator's coefficient. Run 2's current into S1 flows through C1 with the
* loop closed, so V1 over it at 1 kHz is 1/(2 pi f C1).
let v1_per_a = mag(v(v1))
meas ac z1k find v1_per_a at=1k
let c1_pf = 1e12 / (2 * pi * 1e3 * z1k)
let q = 2*(ac2.iprobe1*vs2 - ac2.vs1*iprobe2) - ac2.vs1 - iprobe2
let loop = -1/(1 - 1/q)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fcross when loopdb=0 fall=1
meas ac phcross find loopdeg at=fcross
let pm_deg = 180 + phcross
let gain_db = db(abs(ac2.gain[0]))
let gm_ms = ac1.gm_ms

echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "gm_ms = $&gm_ms"
echo "c1_pf = $&c1_pf"
.endc
.end
