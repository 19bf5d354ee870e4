swing output swing of both integrators with their real neighbours

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/mirror_array.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vcmsource vcmpin 0 1.3
rvcm vcmpin vcm 100
vrstn rstnpin 0 {vdd}
rrstn rstnpin rstn 50
vclk clkpin 0 0
rclk clkpin clk 50
vrange range 0 0

* STEERING STATE
* DAC1 is held on S1 (b = 1), so OTA1 sinks the 3.15 uA by which DAC1 exceeds the input, as it
* does through C1 while b = 1. DAC2 is dumped into VCM and the centring sink pulls on S2.
vb b 0 {vdd}
vbb bb 0 0

* NORTON SOURCES
isignal 0 iin 1.85u ; 0.37 of full scale
riin iin 0 100meg
ciin iin 0 1p
ireference iref 0 5u
riref iref 0 100meg
ciref iref 0 1p

* MODULATOR
xarray iin iref s1 s2 vcm range b bb ib rstn vdda 0 mirror_array
xbias ib vbp vbpc vbnc vbn vdda 0 bias
xint1 s1 s1 v1 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator1
xint2 v1 s2 s2 v2 vcm rstn vbp vbpc vbnc vbn vdda 0 integrator2
xcomparator v2 vcm clk rstn bcomparator bbcomparator vdda 0 comparator ; outputs left open

* DC FEEDBACK
* A source from each summing node to its output closes the integrator at DC. Sweeping it moves
* the output across the supply, and the summing node then follows the OTA's own transfer.
vshift1 v1 s1 0
vshift2 v2 s2 0

.control
op
set common = "$&v(vcm)"
let shift = -v(vcm)
set low = "$&shift"
let shift = v(vdda) - v(vcm)
set high = "$&shift"
destroy all

* Every point of these sweeps needs gmin stepping, so a coarse sweep of the whole supply finds
* both ends and a fine one about each end places it.
* INTEGRATOR 1
dc vshift1 $low $high 20m
meas dc centre find v(s1) when v(v1)=$common
let error = abs(v(s1) - centre)
meas dc coarse_low find v(v1) when error=1m cross=1
meas dc coarse_high find v(v1) when error=1m cross=last
set centre = "$&centre"
let edge = coarse_low - centre - 40m
set from_low = "$&edge"
let edge = coarse_low - centre + 40m
set to_low = "$&edge"
let edge = coarse_high - centre - 40m
set from_high = "$&edge"
let edge = coarse_high - centre + 40m
set to_high = "$&edge"
destroy all
dc vshift1 $from_low $to_low 1m
let error = abs(v(s1) - $centre)
meas dc fine find v(v1) when error=1m cross=1
set v1_low = "$&fine"
destroy all
dc vshift1 $from_high $to_high 1m
let error = abs(v(s1) - $centre)
meas dc fine find v(v1) when error=1m cross=last
set v1_high = "$&fine"
destroy all

* INTEGRATOR 2
dc vshift2 $low $high 20m
meas dc centre find v(s2) when v(v2)=$common
let error = abs(v(s2) - centre)
meas dc coarse_low find v(v2) when error=1m cross=1
meas dc coarse_high find v(v2) when error=1m cross=last
set centre = "$&centre"
let edge = coarse_low - centre - 40m
set from_low = "$&edge"
let edge = coarse_low - centre + 40m
set to_low = "$&edge"
let edge = coarse_high - centre - 40m
set from_high = "$&edge"
let edge = coarse_high - centre + 40m
set to_high = "$&edge"
destroy all
dc vshift2 $from_low $to_low 1m
let error = abs(v(s2) - $centre)
meas dc fine find v(v2) when error=1m cross=1
set v2_low = "$&fine"
destroy all
dc vshift2 $from_high $to_high 1m
let error = abs(v(s2) - $centre)
meas dc fine find v(v2) when error=1m cross=last
set v2_high = "$&fine"
destroy all

echo "v1_low_v = $v1_low"
echo "v1_high_v = $v1_high"
echo "v2_low_v = $v2_low"
echo "v2_high_v = $v2_high"
.endc
.end
