# Bad strip: design length off the grid
name = "strip_bad"
design = "tests/cases/strip_design.toml"
material = "rppd"
dummy_net = "sub"

[[resistor]]
name = "off_grid"
a = "off_grid_a"
b = "off_grid_b"
