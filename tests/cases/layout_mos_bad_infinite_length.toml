# cell with a length no builder can draw
name = "infinite_length"
device = "sg13_hv_nmos"
w_um = 1
l_um = inf
ng = 1
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 2
