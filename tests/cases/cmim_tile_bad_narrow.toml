# unit width one grid step under MIM.a
name = "cmim_tile_bad"
unit_w_um = 1.135
unit_l_um = 1.2
rows = 1
columns = 1
