# cell with a misspelled key
name = "unknown_key"
device = "sg13_hv_nmos"
w_um = 1
l_um = 1
ng = 1
ring_net = "sub"
dumies = 2

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 2
