# Bad row: no transistors
name = "mos_row_bad"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 4
l_um = 10
ng = 1
