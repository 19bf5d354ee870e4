* unit array alone: output unit against the low-range unit as a 4T Wilson
.param vcm=1.30

* SUPPLY AND LOADS
vdda vdda 0 {vdd}
vout nout 0 {vcm}
vpout pout 0 {vcm}
vout2 out2 0 {vcm}
vib ib 0 1.0

* NORTON SOURCES
* The range mirror input at half of the 5 uA full scale, and the DAC reference.
isig 0 nin 2.5u
rin nin 0 100meg
cin nin 0 1p
vin nin h 0
iref iref_n 0 5u
rref iref_n 0 100meg
cref iref_n 0 1p
vref iref iref_n 0

* Low range: the switched units are off and their cascodes hang on the input.
xdut 0 vdda h h h g 0 0 0 0 0 0 0 0 0 nout iref iref pg pm0 pout ib out2 unit_array
.include spice/unit_array.spice

.control
echo "# step_v v_h v_g v_pg iin_a iout_a iref_a idac_a" > unit_array.txt
foreach step -0.05 0 0.05
  let vstep = 1.30 + $step
  alter vout dc = $&vstep
  alter vpout dc = $&vstep
  op
  let iin = i(vin)
  let iout = -i(vout)
  let iref = i(vref)
  let idac = i(vpout)
  let vh = v(h)
  let vg = v(g)
  let vpg = v(pg)
  echo "$step $&vh $&vg $&vpg $&iin $&iout $&iref $&idac" >> unit_array.txt
  set iout$step = $&iout
  set idac$step = $&idac
end
let rout_pct = 100 * abs($iout0.05 - $iout-0.05) / $iout0
let rout_dac_pct = 100 * abs($idac0.05 - $idac-0.05) / $idac0
echo "rout_pct = $&rout_pct"
echo "rout_dac_pct = $&rout_dac_pct"
.endc
.end
