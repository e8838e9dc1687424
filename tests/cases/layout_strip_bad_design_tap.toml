# strip whose design file is missing
name = "strip_lost"
design = "cells/bandgap_design.toml"
material = "rppd"

[[resistor]]
name = "r1"
a = "r1_a"
b = "r1_b"
tap = "r1_t"
