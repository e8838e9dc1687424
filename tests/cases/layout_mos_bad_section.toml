# cell that names a section the design file does not have
name = "section"
device = "sg13_hv_pmos"
design = "cells/bandgap_design.toml"
section = "nokit"
ring_net = "vdd"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = 1
