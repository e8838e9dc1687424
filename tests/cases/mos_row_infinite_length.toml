# Bad row: infinite length
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 4
l_um = inf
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
