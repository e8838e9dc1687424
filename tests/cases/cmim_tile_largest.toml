# cmim tile of one unit at the largest MIM area, 5625 um2 (MIM.g)
name = "cmim_tile_largest"
unit_w_um = 75
unit_l_um = 75.0
rows = 1
columns = 1
