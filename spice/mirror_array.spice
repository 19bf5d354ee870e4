.subckt mirror_array iin iref s1 s2 vcm range b bb ib rstn vdda vss
xrange iin iin s1 range vdda vss range_mirror
xdac iref iref s1 s2 vcm b bb ib rstn vdda vss dac
.ends mirror_array
