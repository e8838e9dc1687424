# Standalone NMOS row with its size in the cell and the layout keys, interdigitated
name = "mos_row_standalone_interdigitated"
device = "sg13_hv_nmos"
ring_net = "sub"
w_um = 2.4
l_um = 17.565
ng = 3
rows = 2
pattern = "interdigitated"
dummies = 1
ring_width = 0.78
ring_contact_pitch = 0.36

[[transistor]]
name = "ma"
d = "a"
g = "b"
s = "sub"
units = 2

[[transistor]]
name = "mb"
d = "b"
g = "b"
s = "sub"
units = 1

[[transistor]]
name = "Mc"
d = "c"
g = "a"
s = "z"
units = 3
