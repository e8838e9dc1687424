# unit of 75.005 x 75 um, just over MIM.g
name = "cmim_tile_bad"
unit_w_um = 75.005
unit_l_um = 75
rows = 1
columns = 1
