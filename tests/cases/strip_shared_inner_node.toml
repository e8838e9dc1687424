# Bad strip: resistor on an inner node of another
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3

[[resistor]]
name = "rb"
a = "rb_a"
b = "ra_2"
segments = 3
