# Bad row: length off the 5 nm grid
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1.002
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
