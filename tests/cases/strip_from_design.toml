# Strip sized by a design file
name = "strip_from_design"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"

[[resistor]]
name = "rb"
a = "rb_a"
b = "rb_b"
tap = "rb_t"

[[resistor]]
name = "rp"
a = "rp_a"
b = "rp_b"
mode = "parallel"
