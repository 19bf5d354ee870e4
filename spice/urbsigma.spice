.subckt urbsigma vdda vddd vss iin iref vcm clk rstn range bs clkd

* MIRRORS AND DAC
xarray iin iref s1 s2 vcm range b bb ib rstn vdda vss mirror_array

* BIAS
xbias ib vbp vbpc vbnc vbn vdda vss bias

* INTEGRATORS
xint1 s1 s1 v1 vcm rstn vbp vbpc vbnc vbn vdda vss integrator1
xint2 v1 s2 s2 v2 vcm rstn vbp vbpc vbnc vbn vdda vss integrator2

* QUANTISER AND OUTPUT
xcmp v2 vcm clk rstn b bb vdda vss comparator
xshift b bs vdda vddd vss level_shifter

* DECIMATOR CLOCK
* CLK leaves through a level shifter of its own, so that BS and its clock share one delay.
xshiftclk clk clkd vdda vddd vss level_shifter

* VCM DECOUPLING
* The dumped DAC1 current steps by 5 uA each clock, so VCM needs local charge.
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* WIRE LOAD ESTIMATES, UNTIL DRAWN
cwire_iin iin vss 100f
cwire_s1 s1 vss 100f
cwire_s2 s2 vss 50f
cwire_b b vss 30f
cwire_bb bb vss 30f
cwire_clk clk vss 30f

.ends urbsigma
