# Bad strip: no dummy net
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.5

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 3
