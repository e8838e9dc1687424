# Bad strip: design width as text
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "text_width"
a = "text_width_a"
b = "text_width_b"
