.subckt mirror_array iin iref s1 s2 vcm range b bb ib rstn vdda vss
xunits vss vdda h h switched gate gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 s1 iref iref dac_gate dac_input dac_out ib dac_out2 unit_array
xrange iin iin h gate gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 switched range ib vdda vss range_mirror
xdac iref dac_gate dac_input dac_out dac_out2 s1 s2 vcm b bb rstn vdda vss dac
.ends mirror_array
