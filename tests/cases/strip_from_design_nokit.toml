# Bad strip: material of no kit
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "nokit"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
