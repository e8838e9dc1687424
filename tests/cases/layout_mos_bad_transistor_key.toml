# cell with a transistor key the builder does not know
name = "transistor_key"
device = "sg13_hv_nmos"
w_um = 1
l_um = 1
ng = 1
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 2
m = 2
