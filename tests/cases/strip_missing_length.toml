# Bad strip: no unit length
name = "strip_bad"
material = "rppd"
w_um = 2
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
