# cell whose unit width does not split into whole-nm fingers
name = "split"
device = "sg13_hv_nmos"
w_um = 1
l_um = 1
ng = 3
ring_net = "sub"

[[transistor]]
name = "m1"
d = "a"
g = "b"
s = "c"
units = 1
