# Bad strip: no resistor
name = "strip_bad"
material = "rppd"
w_um = 2
l_um = 5.5
dummy_net = "sub"
