.subckt mirror_array iin iref s1 s2 vcm range b bb ib vdda vss
xrange iin iin h h s1 range ib vdda vss range_mirror
xdac iref iref s1 s2 vcm b bb ib vdda vss dac
.ends mirror_array
