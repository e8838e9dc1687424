# Bad strip: design resistor without its tap
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "no_tap"
a = "no_tap_a"
b = "no_tap_b"
tap = "no_tap_t"
