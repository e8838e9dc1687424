# One transistor of two fingers in three rows, whose middle row stays empty
name = "mos_row_centroid_empty_row"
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
units = 2
