* Wilson and input-stage loop gains, broken at the cascode gate and the follower gate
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

* NORTON SOURCES
isig 0 iin 1.85u
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p
isense 0 iin_sense 1.85u
rsense iin_sense 0 100meg
csense iin_sense 0 1p

* BIAS FOR THE INPUT STAGES
xbias ib vbp vbpc vbnc vbn vdda 0 bias

* PROBES AT THE CASCODE GATES
* Voltage and current injection (Tian) between the diode node and the cascode gate.
xunits 0 vdda h mirror_gate switched gate gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 s1 iref dac_gate dac_line dac_input dac_out ib dac_out2 unit_array
xrange iin iin h gate gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 switched range ib vdda 0 range_mirror
vprobe mirror_gate h dc 0 ac 0
iprobe 0 h dc 0 ac 0

xdac iref dac_line dac_input dac_out dac_out2 s1 s2 vcm b bb rstn vdda 0 dac
vprobed dac_gate iref dc 0 ac 0
iprobed 0 iref dc 0 ac 0

* PROBES AT THE INPUT FOLLOWER GATE
* A second copy of the range mirror, with its Wilson closed, breaks the input loop.
* Its DAC units are held off.
xunits_sense 0 vdda h_sense h_sense switched_sense gate_sense gate1_sense gate2_sense gate3_sense gate4_sense gate5_sense gate6_sense gate7_sense gate8_sense gate9_sense s1
+ vdda vdda vdda vdda vdda vdda vdda unit_array
xsense iin_sense follower_gate h_sense gate_sense gate1_sense gate2_sense gate3_sense gate4_sense gate5_sense gate6_sense gate7_sense gate8_sense gate9_sense switched_sense range ib vdda 0 range_mirror
vprobes follower_gate iin_sense dc 0 ac 0
iprobes 0 iin_sense dc 0 ac 0

.control
op
set supplyv = $&v(vdda)
echo "# loop level source_capacitance_f phase_margin_deg crossover_hz" > loops.txt

* RANGE MIRROR OVER THE IIN SOURCE CAPACITANCE
foreach csource 0.1p 0.5p 1p 10p
alter cin c = $csource
alter csense c = $csource
foreach rng 0 1
  let vrng = $rng * $supplyv
  alter vrange dc = $&vrng
  foreach lvl 0.25 0.37 1.0
    let cur = $lvl * 5e-6 * (1 + 9 * $rng)
    alter isig dc = $&cur
    alter isense dc = $&cur

    * WILSON LOOP
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 100 1g
    let va = v(h)
    let ia = vprobe#branch
    set plota = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 100 1g
    let vb2 = v(h)
    let ib2 = vprobe#branch
    let q = 2*({$plota}.ia*vb2 - {$plota}.va*ib2) - {$plota}.va - ib2
    let loop = -1/(1 - 1/q)
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)
    meas ac fcross when loopdb=0 fall=1
    meas ac phcross find loopdeg at=fcross
    let margin = 180 + phcross
    echo "mirror$rng $lvl $csource $&margin $&fcross" >> loops.txt
    alter iprobe acmag = 0

    * INPUT LOOP
    alter vprobes acmag = 1
    alter iprobes acmag = 0
    ac dec 20 100 1g
    let va = v(iin_sense)
    let ia = vprobes#branch
    set plota = $curplot
    alter vprobes acmag = 0
    alter iprobes acmag = 1
    ac dec 20 100 1g
    let vb2 = v(iin_sense)
    let ib2 = vprobes#branch
    let q = 2*({$plota}.ia*vb2 - {$plota}.va*ib2) - {$plota}.va - ib2
    let loop = -1/(1 - 1/q)
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)
    meas ac fcross when loopdb=0 fall=1
    meas ac phcross find loopdeg at=fcross
    let margin = 180 + phcross
    echo "input$rng $lvl $csource $&margin $&fcross" >> loops.txt
    alter iprobes acmag = 0
  end
end
end
alter cin c = 1p
alter csense c = 1p

* DAC
alter isig dc = 0
alter isense dc = 0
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
