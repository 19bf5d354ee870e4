* range mirror harmonics under the 2 kHz, -6 dBFS tone
.param vcm=1.30
.param range=0
.param csource=0.1p
.param fullscale={5u*(1+9*range)}
.param frequency=2k

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vrange range 0 {range*vdd}
vb b 0 0
vbb bb 0 {vdd}
vrstn rstn 0 {vdd}
vcm vcm 0 {vcm}
vs1 s1 0 {vcm}
vs2 s2 0 {vcm}

* NORTON SOURCES
* The tone runs about midscale, FS/2 + FS/4 sin.
isig 0 nin sin({fullscale/2} {fullscale/4} {frequency})
rin nin 0 100meg
cin nin 0 {csource}
vin nin iin 0
iref iref_n 0 5u
rref iref_n 0 100meg
cref iref_n 0 1p
vref iref iref_n 0

* MIRROR ARRAY, DAC DUMPED INTO VCM, AND ITS BIAS
.include spice/mirror_array.spice
xdut iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias

* Harmonics of a few tens of pA need Gear and a tight tolerance, since trapezoidal
* ringing at the timepoints is larger than the distortion.
.options method=gear reltol=1e-6

.control
save i(vs1)
let period = 1/2k
let start = period
let stop = 2 * period
let worst2 = -1000
let worst3 = -1000

* ONE PERIOD OF SETTLING, ONE MEASURED
foreach rng 0 1
  foreach cs 0.1p 10p
    alterparam range = $rng
    alterparam csource = $cs
    reset
    tran 0.2u $&stop 0 0.2u
    let iout = -i(vs1)
    meas tran iout_mean avg iout from=$&start to=$&stop
    let x = iout - iout_mean

    * FOURIER COEFFICIENTS OF THE FIRST THREE HARMONICS
    let harmonic = 1
    while harmonic <= 3
      let w = 2 * pi * harmonic / period
      let xc = x * cos(w * time)
      let xs = x * sin(w * time)
      meas tran cc integ xc from=$&start to=$&stop
      meas tran ss integ xs from=$&start to=$&stop
      let amplitude{$&harmonic} = 2 / period * sqrt(cc^2 + ss^2)
      let harmonic = harmonic + 1
    end

    let hd2 = 20 * log10(amplitude2 / amplitude1)
    let hd3 = 20 * log10(amplitude3 / amplitude1)
    if hd2 > worst2
      let worst2 = hd2
    end
    if hd3 > worst3
      let worst3 = hd3
    end
    if $rng = 0
      set name = low
    else
      set name = high
    end
    if $cs = 0.1p
      set name = {$name}_100f
    else
      set name = {$name}_10p
    end
    echo "hd2_{$name}_dbc = $&hd2"
    echo "hd3_{$name}_dbc = $&hd3"
  end
end
echo "hd2_dbc = $&worst2"
echo "hd3_dbc = $&worst3"
.endc
.end
