# cell that names a design file and gives a width of its own
name = "design_and_width"
device = "sg13_hv_pmos"
design = "cells/bandgap_design.toml"
section = "mirror"
w_um = 2
ring_net = "vdd"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = "input_units"
