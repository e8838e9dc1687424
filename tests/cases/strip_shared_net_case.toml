# Bad strip: two resistors on one net in other case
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
a = "RA_B"
b = "rb_b"
segments = 3
