# Bad strip: design file that does not exist
name = "strip_bad"
design = "tests/cases/strip_design_absent.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
