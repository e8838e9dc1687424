# Bad row: design section that is not a table
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
design = "tests/cases/mos_row_design.toml"
section = "text_size"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = 1

[[transistor]]
name = "mo"
d = "mo"
g = "mi"
s = "vdd"
units = 2
