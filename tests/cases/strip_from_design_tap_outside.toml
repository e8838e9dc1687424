# Bad strip: design tap at the b end
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "tap_at_end"
a = "tap_at_end_a"
b = "tap_at_end_b"
tap = "tap_at_end_t"
