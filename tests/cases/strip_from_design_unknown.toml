# Bad strip: resistor missing from the design
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"

[[resistor]]
name = "rz"
a = "rz_a"
b = "rz_b"
