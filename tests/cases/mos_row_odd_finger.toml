# Bad row: 0.605 um fingers, on the 5 nm grid but off the 10 nm step
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1.21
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
