name = "cmim_tile_bad"
unit_l_um = 18.2
rows = 2
columns = 2
