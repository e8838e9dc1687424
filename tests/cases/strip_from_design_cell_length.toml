# Bad strip: unit length in both files
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"
l_um = 2.5

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
