# Bad row: PMOS below 0.4 um
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 0.395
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
