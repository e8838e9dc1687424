# NMOS at the kit minimum: 0.3 um fingers of 0.45 um
name = "mos_row_minimum"
device = "sg13_hv_nmos"
ring_net = "sub"
w_um = 0.9
l_um = 0.45
ng = 3

[[transistor]]
name = "m1"
d = "d"
g = "g"
s = "s"
units = 1
