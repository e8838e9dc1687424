# Strip of rhigh units at the kit minimum
name = "strip_rhigh_minimum"
material = "rhigh"
w_um = 0.5
l_um = 0.96
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
trim_l_um = 0.96
