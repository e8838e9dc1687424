# Bad strip: misspelled dummies key
name = "strip_bad"
material = "rppd"
w_um = 1
l_um = 5
dummy_net = "sub"
dumies = 2

[[resistor]]
name = "ra"
a = "ra_a"
b = "ra_b"
segments = 4
