# cell whose units key is not in the design section
name = "units_key"
device = "sg13_hv_pmos"
design = "cells/bandgap_design.toml"
section = "mirror"
ring_net = "vdd"

[[transistor]]
name = "mi"
d = "mi"
g = "mi"
s = "vdd"
units = "spare_units"
