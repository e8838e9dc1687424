# unit length of half a nm
name = "cmim_tile_bad"
unit_w_um = 18.2
unit_l_um = 18.2005
rows = 1
columns = 1
