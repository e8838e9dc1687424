# Bad strip: length below the rhigh minimum
name = "strip_bad"
material = "rhigh"
w_um = 0.5
l_um = 0.955
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
