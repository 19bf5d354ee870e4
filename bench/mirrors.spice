* range mirror and DAC outputs, range ratio and gain drift
.param vcm=1.30

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vrange range 0 0
vb b 0 0
vbb bb 0 {vdd}
vrstn rstn 0 {vdd}
vcm vcm 0 {vcm}
vs1 s1 0 {vcm}
vs2 s2 0 {vcm}

* NORTON SOURCES
isig 0 nin 1.85u
rin nin 0 100meg
cin nin 0 1p
vin nin iin 0
iref iref_n 0 5u
rref iref_n 0 100meg
cref iref_n 0 1p
vref iref iref_n 0

.include spice/mirror_array.spice
xdut iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias

.control
op
let supply = v(vdda)
set supplyv = $&supply
echo "# range level step_v iin_a iout_a" > mirrors.txt

* RANGE MIRROR, DAC DUMPED
foreach rng 0 1
  let vrng = $rng * $supplyv
  alter vrange dc = $&vrng
  foreach lvl 0.25 0.37 1.0
    let cur = $lvl * 5e-6 * (1 + 9 * $rng)
    alter isig dc = $&cur
    foreach dv -0.05 0 0.05
      let vsum = 1.30 + $dv
      alter vs1 dc = $&vsum
      op
      let iin = i(vin)
      let iout = -i(vs1)
      echo "out $rng $lvl $dv $&iin $&iout" >> mirrors.txt
    end
  end
end

* DAC INTO S1, NO INPUT
alter isig dc = 0
alter vb dc = $supplyv
alter vbb dc = 0
foreach dv -0.05 0 0.05
  let vsum = 1.30 + $dv
  alter vs1 dc = $&vsum
  op
  let iref = i(vref)
  let idac = i(vs1)
  echo "dac $dv $&iref $&idac" >> mirrors.txt
end

* S1 WINDOW AT FULL SCALE
* Edges where the output current has fallen by 0.3 %, against the +-50 mV window about VCM. Each
* edge is bisected on operating points: a DC sweep needs gmin stepping at every point, and two
* 2 mV sweeps took a minute of this deck's 70 s, in every mismatch sample.
alter vs1 dc = 1.30
alter vrange dc = 0
alter isig dc = 5e-6
alter vb dc = 0
alter vbb dc = $supplyv
op
let centre = -i(vs1)
set centrev = $&centre
set lowv = 0.6
set highv = 1.3
repeat 14
  let middle = ($lowv + $highv) / 2
  set middlev = $&middle
  alter vs1 dc = $middlev
  op
  let share = -i(vs1) / $centrev
  if share < 0.997
    set lowv = $middlev
  else
    set highv = $middlev
  end
end
* An edge outside the interval leaves its end unmoved, which must not pass as a figure.
if $lowv <= 0.6
  echo "Error: the lower S1 window edge lies below 0.6 V, outside the bisection"
end
let s1_min_v = ($lowv + $highv) / 2
set s1minv = $&s1_min_v
echo "s1_min_v = $s1minv"

alter isig dc = 0
alter vb dc = $supplyv
alter vbb dc = 0
alter vs1 dc = 1.30
op
let centre = i(vs1)
set centrev = $&centre
set lowv = 1.3
set highv = 3.0
repeat 14
  let middle = ($lowv + $highv) / 2
  set middlev = $&middle
  alter vs1 dc = $middlev
  op
  let share = i(vs1) / $centrev
  if share < 0.997
    set highv = $middlev
  else
    set lowv = $middlev
  end
end
if $highv >= 3.0
  echo "Error: the upper S1 window edge lies above 3.0 V, outside the bisection"
end
let s1_max_v = ($lowv + $highv) / 2
set s1maxv = $&s1_max_v
echo "s1_max_v = $s1maxv"
let window_low_mv = (1.25 - $s1minv) * 1e3
let window_high_mv = ($s1maxv - 1.35) * 1e3
echo "window_low_mv = $&window_low_mv"
echo "window_high_mv = $&window_high_mv"

* GAIN OVER TEMPERATURE
alter vs1 dc = 1.30
foreach celsius -40 27 125
  option temp = $celsius
  alter vb dc = $supplyv
  alter vbb dc = 0
  alter isig dc = 0
  op
  let iref = i(vref)
  let idac = i(vs1)
  set irefv = $&iref
  set idacv = $&idac
  alter vb dc = 0
  alter vbb dc = $supplyv
  foreach rng 0 1
    let vrng = $rng * $supplyv
    alter vrange dc = $&vrng
    let cur = 0.37 * 5e-6 * (1 + 9 * $rng)
    alter isig dc = $&cur
    op
    let iin = i(vin)
    let iout = -i(vs1)
    echo "drift $celsius $rng $&iin $&iout $irefv $idacv" >> mirrors.txt
  end
end
.endc
.end
