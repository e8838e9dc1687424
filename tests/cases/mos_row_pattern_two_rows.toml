# Given pattern of two rows, each with a finger
name = "mos_row_pattern_two_rows"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 2
pattern = ["BBABB", "DDBDD"]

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
units = 5
