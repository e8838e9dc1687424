# Garbled design file
[resistors.ra]
material = "rppd"
w_um = 1
l_um = [2.5
