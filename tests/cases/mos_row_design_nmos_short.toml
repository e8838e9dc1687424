# Bad row: NMOS at 0.4 um from the design file
name = "mos_row_bad"
device = "sg13_hv_nmos"
ring_net = "sub"
design = "tests/cases/mos_row_design.toml"
section = "nmos_short"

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
