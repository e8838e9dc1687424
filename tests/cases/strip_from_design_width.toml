# Bad strip: resistors of different width
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"

[[resistor]]
name = "wider"
a = "wider_a"
b = "wider_b"
