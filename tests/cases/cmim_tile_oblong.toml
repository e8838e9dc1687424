# cmim tile of oblong units, three rows of two, with its own plate nets
name = "cmim_tile_oblong"
unit_w_um = 5.005
unit_l_um = 20
rows = 3
columns = 2
plus_net = "vdd"
minus_net = "vss"
