# Bad strip: garbled design file
name = "strip_bad"
design = "tests/cases/strip_design_garbled.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
