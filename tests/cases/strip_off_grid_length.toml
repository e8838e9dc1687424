# Bad strip: length off the grid
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.502
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
