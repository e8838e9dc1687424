# Mirror of 1:4 in three rows, the odd input finger in the centre cell
name = "mos_row_centroid_odd_rows"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 3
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
units = 4
