# Bad strip: design width below the minimum
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "narrow"
a = "narrow_a"
b = "narrow_b"
