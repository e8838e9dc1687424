# Bad row: NMOS at 0.4 um, below 0.45 um
name = "mos_row_bad"
device = "sg13_hv_nmos"
ring_net = "sub"
w_um = 1
l_um = 0.4
ng = 1

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = 1

[[transistor]]
name = "mo"
d = "mo"
g = "mi"
s = "vdd"
units = 2
