# Given pattern with a row of dummies only
name = "mos_row_pattern_dummy_row"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 2
pattern = ["BBABB", "DDDDD"]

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
units = 4
