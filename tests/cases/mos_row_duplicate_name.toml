# Bad row: two transistors named mi
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 4
l_um = 10
ng = 1

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = 1

[[transistor]]
name = "mi"
d = "mo"
g = "mi"
s = "vdd"
units = 2
