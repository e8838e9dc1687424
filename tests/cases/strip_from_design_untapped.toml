# Bad strip: design tap that the cell leaves out
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "rb"
a = "rb_a"
b = "rb_b"
