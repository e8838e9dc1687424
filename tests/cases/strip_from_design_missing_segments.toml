# Bad strip: design resistor without a count
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "no_segments"
a = "no_segments_a"
b = "no_segments_b"
