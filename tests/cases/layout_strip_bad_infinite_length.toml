# strip with an infinite segment length
name = "strip_infinite_length"
material = "rhigh"
w_um = 0.5
l_um = inf
rows = 2
pattern = "interleaved"

[[resistor]]
name = "ra"
segments = 6
a = "ra_a"
b = "ra_b"
tap = "ra_t"
tap_after = 2

[[resistor]]
name = "rb"
segments = 3
trim_l_um = 1.0
a = "rb_a"
b = "rb_b"
