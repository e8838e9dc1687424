# Pair of 2:2 interdigitated in three rows, whose last row stays empty
name = "mos_row_interdigitated_empty_row"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 3
pattern = "interdigitated"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "mo"
d = "mo"
g = "mi"
s = "vdd"
units = 2
