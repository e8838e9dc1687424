# Standalone strip with a tap, a trim and a parallel resistor
name = "strip_standalone"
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
tap_after = 3

[[resistor]]
name = "rb"
a = "rb_a"
b = "rb_b"
segments = 4
mode = "parallel"

[[resistor]]
name = "rc"
a = "rc_a"
b = "rc_b"
segments = 1
