# cell with a finger narrower than the kit draws with contacts
name = "narrow"
device = "sg13_hv_nmos"
w_um = 0.29
l_um = 1
ng = 1
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 2
