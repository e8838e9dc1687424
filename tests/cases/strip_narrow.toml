# Bad strip: width below the rppd minimum
name = "strip_bad"
material = "rppd"
w_um = 0.495
l_um = 5.5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
