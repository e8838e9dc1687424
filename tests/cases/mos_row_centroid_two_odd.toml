# Mirror of 1:3 in one row, two odd finger counts for one centre cell
name = "mos_row_centroid_two_odd"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 1
pattern = "centroid"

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
units = 3
