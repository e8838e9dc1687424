# cell with a width finer than a nm
name = "fine_length"
device = "sg13_hv_nmos"
w_um = 0.3004
l_um = 1
ng = 1
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 2
