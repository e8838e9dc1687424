# Bad strip: resistors of different length
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"

[[resistor]]
name = "longer"
a = "longer_a"
b = "longer_b"
