# Mirror whose output drain begins with a digit
name = "mos_row_digit_net"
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
d = "1mo"
g = "mi"
s = "vdd"
units = 4
