# Bad strip: design resistor of another material
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"

[[resistor]]
name = "high"
a = "high_a"
b = "high_b"
