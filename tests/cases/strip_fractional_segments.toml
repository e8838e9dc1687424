# Bad strip: count as a float
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3.0
