# Bad strip: net as a number
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = 3
b = "ra_b"
segments = 3
