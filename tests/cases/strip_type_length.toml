# Bad strip: length as a boolean
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = true
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
