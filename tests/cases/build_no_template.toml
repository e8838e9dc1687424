# Bad cell: misspelled device key, so no key selects a template
name = "build_bad"
devices = "sg13_hv_nmos"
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
