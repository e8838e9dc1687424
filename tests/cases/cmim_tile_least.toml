# cmim tile of one unit at the least MIM width, 1.3053 um2 just over MIM.f
name = "cmim_tile_least"
unit_w_um = 1.14
unit_l_um = 1.145
rows = 1
columns = 1
