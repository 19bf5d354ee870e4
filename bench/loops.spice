* Wilson loop gains, broken at the cascode gate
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
vib ib 0 1.0

* NORTON SOURCES
isig 0 iin 1.85u
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p

* PROBES AT THE CASCODE GATES
* Voltage and current injection (Tian) between the diode node and the cascode gate.
xrange iin mirror_gate s1 range vdda 0 range_mirror
vprobe mirror_gate iin dc 0 ac 0
iprobe 0 iin dc 0 ac 0
xdac iref dac_gate s1 s2 vcm b bb ib rstn vdda 0 dac
vprobed dac_gate iref dc 0 ac 0
iprobed 0 iref dc 0 ac 0

.control
op
set supplyv = $&v(vdda)
echo "# loop level source_capacitance_f phase_margin_deg crossover_hz" > loops.txt

* RANGE MIRROR OVER THE IIN SOURCE CAPACITANCE
foreach csource 0.1p 0.5p 1p 10p
alter cin c = $csource
foreach rng 0 1
  let vrng = $rng * $supplyv
  alter vrange dc = $&vrng
  foreach lvl 0.25 0.37 1.0
    let cur = $lvl * 5e-6 * (1 + 9 * $rng)
    alter isig dc = $&cur
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 100 1g
    let va = v(iin)
    let ia = vprobe#branch
    set plota = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 100 1g
    let vb2 = v(iin)
    let ib2 = vprobe#branch
    let q = 2*({$plota}.ia*vb2 - {$plota}.va*ib2) - {$plota}.va - ib2
    let loop = -1/(1 - 1/q)
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)
    meas ac fcross when loopdb=0 fall=1
    meas ac phcross find loopdeg at=fcross
    let margin = 180 + phcross
    echo "mirror$rng $lvl $csource $&margin $&fcross" >> loops.txt
  end
end
end
alter cin c = 1p

* DAC
alter isig dc = 0
alter vprobe acmag = 0
alter iprobe acmag = 0
alter vprobed acmag = 1
ac dec 20 100 1g
let va = v(iref)
let ia = vprobed#branch
set plota = $curplot
alter vprobed acmag = 0
alter iprobed acmag = 1
ac dec 20 100 1g
let vb2 = v(iref)
let ib2 = vprobed#branch
let q = 2*({$plota}.ia*vb2 - {$plota}.va*ib2) - {$plota}.va - ib2
let loop = -1/(1 - 1/q)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
meas ac fcross when loopdb=0 fall=1
meas ac phcross find loopdeg at=fcross
let margin = 180 + phcross
echo "dac 1.0 1p $&margin $&fcross" >> loops.txt
.endc
.end
