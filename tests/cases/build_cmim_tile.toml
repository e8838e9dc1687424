# Bad cmim tile: a unit width without its length
name = "build_cmim"
unit_w_um = 10
rows = 1
columns = 1
