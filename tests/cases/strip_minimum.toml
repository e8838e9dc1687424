# Strip of rppd units at the kit minimum
name = "strip_minimum"
material = "rppd"
w_um = 0.5
l_um = 0.5
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 2
tap = "ra_t"
tap_after = 1
