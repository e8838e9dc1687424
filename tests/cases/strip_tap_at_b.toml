# Bad strip: tap at the b end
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
tap = "ra_t"
trim_l_um = 1.25
tap_after = 4
