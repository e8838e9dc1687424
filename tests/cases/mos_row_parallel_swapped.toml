# Bad row: two transistors on the same nets, drain and source swapped
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 4
l_um = 10
ng = 1

[[transistor]]
name = "ma"
d = "a"
g = "g"
s = "b"
units = 1

[[transistor]]
name = "mb"
d = "b"
g = "g"
s = "a"
units = 1
