# unit width off the 5 nm grid
name = "cmim_tile_bad"
unit_w_um = 18.202
unit_l_um = 18.2
rows = 1
columns = 1
