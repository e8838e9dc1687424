# Bad strip: length below the rppd minimum
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 0.495
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
