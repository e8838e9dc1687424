# Bad strip: misspelled segments key in a resistor
name = "strip_bad"
material = "rppd"
w_um = 1
l_um = 5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 4

[[resistor]]
name = "rb"
a = "rb_a"
b = "rb_b"
segments = 4
segmets = 6
