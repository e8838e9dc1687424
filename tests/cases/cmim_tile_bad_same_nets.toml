name = "cmim_tile_bad"
unit_w_um = 18.2
unit_l_um = 18.2
rows = 2
columns = 2
plus_net = "vdd"
minus_net = "vdd"
