# unit of 1.14 x 1.14 um, 1.2996 um2, just under MIM.f
name = "cmim_tile_bad"
unit_w_um = 1.14
unit_l_um = 1.14
rows = 1
columns = 1
