* HELD SUMMING NODES
* S1 and S2 are held at VCM and each OTA is driven at its own input, so V1 and V2 carry the
* open-loop transfer under the real loads (C1, R2 into S2, C2 and the compensation).
vs1 s1 0 {vcm}
vs2 s2 0 {vcm}
vsense1 sense1 0 {vcm} ac 1
vsense2 sense2 0 {vcm} ac 1

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vrange range 0 0
vb b 0 0
vbb bb 0 {vdd}
vrstn rstn 0 {vdd}
vvcm vcm 0 {vcm}

* NORTON SOURCES
isig 0 iin 2.5u
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p

* MODULATOR WITHOUT ITS QUANTISER
xarray iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias
xint1 s1 sense1 v1 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator1
xint2 v1 s2 sense2 v2 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator2

.control
echo "# written by tools/model.tcl from model/char/ota.spice" > ota.txt
op
set common = "$&v(vcm)"
destroy all

* TRANSFER
* A coarse sweep finds the input that puts each output at VCM and spans the swing, and a fine one
* about that input gives the gain. Points are few, because each costs a whole operating point.
let low = $common - 0.006
let high = $common + 0.006
dc vsense1 $&low $&high 100u
wrdata ota1_coarse.txt v(v1)
meas dc balance when v(v1)=$common
set balance1 = "$&balance"
let low = balance - 0.0003
let high = balance + 0.0003
destroy all
dc vsense1 $&low $&high 10u
wrdata ota1_fine.txt v(v1)
destroy all

let low = $common - 0.006
let high = $common + 0.006
dc vsense2 $&low $&high 100u
wrdata ota2_coarse.txt v(v2)
meas dc balance when v(v2)=$common
set balance2 = "$&balance"
let low = balance - 0.0003
let high = balance + 0.0003
destroy all
dc vsense2 $&low $&high 10u
wrdata ota2_fine.txt v(v2)
destroy all

echo "balance $balance1 $balance2" >> ota.txt

* CAPACITORS AND R2
* Each OTA is driven alone at 1 kHz. C1 and C2 are the imaginary parts of the held summing node
* currents over the output voltage, and R2 is V1 over the real current into S2.
alter vsense1 dc = $balance1
alter vsense2 dc = $balance2
alter vsense2 acmag = 0
ac lin 1 1k 1k
let y1 = i(vs1) / v(v1)
let y12 = i(vs2) / v(v1)
let g1 = real(y1)
let b1 = imag(y1)
let g12 = real(y12)
let b12 = imag(y12)
echo "admittance1 $&g1 $&b1 $&g12 $&b12" >> ota.txt
destroy all
alter vsense2 acmag = 1
alter vsense1 acmag = 0
ac lin 1 1k 1k
let y2 = i(vs2) / v(v2)
let g2 = real(y2)
let b2 = imag(y2)
echo "admittance2 $&g2 $&b2" >> ota.txt
destroy all
alter vsense1 acmag = 1

* INPUT NOISE
* Input-referred noise of each OTA from 30 Hz to the 7.8 kHz band edge, in V^2.
set sqrnoise
noise v(v1) vsense1 dec 20 30 7.8k 1
setplot noise2
echo "noise1 $&inoise_total" >> ota.txt
destroy all
noise v(v2) vsense2 dec 20 30 7.8k 1
setplot noise2
echo "noise2 $&inoise_total" >> ota.txt
echo "end" >> ota.txt
.endc
.end
