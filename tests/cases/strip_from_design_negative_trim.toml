# Bad strip: design resistor with a negative trim
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "negative_trim"
a = "negative_trim_a"
b = "negative_trim_b"
