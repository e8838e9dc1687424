# One transistor of three fingers in three rows, one in each
name = "mos_row_centroid_full_rows"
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
units = 3
