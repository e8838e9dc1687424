# PMOS mirror sized by a design file, with named and written unit counts, interdigitated
name = "mos_row_from_design_interdigitated"
device = "sg13_hv_pmos"
ring_net = "vdd"
design = "tests/cases/mos_row_design.toml"
section = "mirror"
pattern = "interdigitated"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = "input_units"

[[transistor]]
name = "mo"
d = "mo"
g = "mi"
s = "vdd"
units = "output_units"

[[transistor]]
name = "mx"
d = "mx"
g = "mi"
s = "vdd"
units = 2
