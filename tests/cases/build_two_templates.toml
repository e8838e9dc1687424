# Bad cell: keys of the MOS row and of the resistor strip
name = "build_bad"
device = "sg13_hv_nmos"
material = "rppd"
w_um = 1
l_um = 1
ng = 1
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "sub"
units = 2
