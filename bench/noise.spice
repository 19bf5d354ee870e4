* range mirror and DAC output current noise at midscale, 5 uA range
.param vcm=1.30

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vrange range 0 0
vb b 0 {vdd}
vbb bb 0 0
vrstn rstn 0 {vdd}
vcm vcm 0 {vcm}
vs1 s1 0 {vcm}
vs2 s2 0 {vcm}

* NORTON SOURCES AT MIDSCALE
* IREF is a noiseless 5 uA source. The DAC copies IREF one to one, so the noise of a user's IREF
* sink reaches the output beside the figure that this bench gives, and is not in it.
isig 0 iin 2.5u ac 1
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p

.include spice/mirror_array.spice
xdut iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias

* OUTPUT CURRENT AS A VOLTAGE
* One volt for each ampere into S1, so that .noise integrates the output current in A^2.
hsense sense 0 vs1 1

.control
* Totals in A^2, which the summation expects, rather than the default rms values.
set sqrnoise
noise v(sense) isig dec 20 30 7.8k 1
setplot noise2
print all > noise_totals.txt
.endc
.end
