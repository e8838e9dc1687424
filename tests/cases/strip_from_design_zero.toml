# Bad strip: design resistor without segments
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "zero"
a = "zero_a"
b = "zero_b"
