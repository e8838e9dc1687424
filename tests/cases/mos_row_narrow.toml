# Bad row: 0.29 um fingers
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 0.58
l_um = 1
ng = 2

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
