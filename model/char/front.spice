* HELD SUMMING NODES
* S1, S2, V1 and V2 are held at VCM, so every static current into S1 and S2 and its small-signal
* transfer from IIN are read at the operating point of the running loop.
vs1 s1 0 {vcm}
vs2 s2 0 {vcm}
vv1 v1 0 {vcm}
vv2 v2 0 {vcm}

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vrange range 0 0
vb b 0 0
vbb bb 0 {vdd}
vrstn rstn 0 {vdd}
vvcm vcm 0 {vcm}

* NORTON SOURCES
isig 0 iin 0 ac 1
rin iin 0 100meg
cin iin 0 1p
iref iref 0 5u
rref iref 0 100meg
cref iref 0 1p

* MODULATOR WITHOUT ITS QUANTISER
xarray iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias
xint1 s1 s1 v1 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator1
xint2 v1 s2 s2 v2 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator2

.control
echo "# written by tools/model.tcl from model/char/front.spice" > front.txt
op
set supply = "$&v(vdda)"
set common = "$&v(vcm)"
echo "supply $supply $common" >> front.txt
destroy all

* MIRROR TRANSFER
* Each point is an operating point and an AC run at 1 kHz for each end of the source capacitance.
* The imaginary part of the output over the input is minus omega dQ/dIin. Loop variables are
* shell variables, because every analysis opens a new plot.
foreach range 0 1
  if $range = 1
    alter vrange dc = $supply
  end
  foreach fraction 0 0.005 0.01 0.02 0.03 0.05 0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05
    let current = $fraction * 5u * (1 + 9 * $range)
    alter isig dc = $&current
    op
    echo "static $range $fraction $&i(vs1) $&i(vs2) $&v(iin)" >> front.txt
    foreach capacitance 0.1p 1p 10p
      alter cin = $capacitance
      ac lin 1 1k 1k
      let re = real(i(vs1))
      let im = imag(i(vs1))
      echo "ac $range $fraction $capacitance $&re $&im" >> front.txt
    end
    alter cin = 1p
    destroy all
  end
end
alter vrange dc = 0

* DAC CURRENTS
* DAC1 and DAC2 at midscale of the 5 uA range in both states. The S1 and S2 conductances come from
* steps of 50 mV about VCM.
alter isig dc = 2.5u
foreach state 0 1
  if $state = 1
    alter vb dc = $supply
    alter vbb dc = 0
  end
  foreach step 0 -0.05 0.05
    let volts = $common + $step
    alter vs1 dc = $&volts
    alter vs2 dc = $&volts
    op
    echo "dac $state $step $&i(vs1) $&i(vs2)" >> front.txt
    destroy all
  end
end
echo "end" >> front.txt
.endc
.end
