# Given pattern of two rows for a cell of one row
name = "mos_row_pattern_row_count"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 1
pattern = ["BAB", "BDB"]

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
