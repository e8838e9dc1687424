# PMOS at the kit minimum, sized by a design file
name = "mos_row_pmos_minimum"
device = "sg13_hv_pmos"
ring_net = "vdd"
design = "tests/cases/mos_row_design.toml"
section = "pmos_minimum"

[[transistor]]
name = "m1"
d = "d"
g = "g"
s = "vdd"
units = 1
