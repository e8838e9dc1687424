# Design file of the MOS row cases
text_size = "4 um"

[mirror]
w_um = 4
l_um = 10
ng = 1
input_units = 1
output_units = 3
zero_units = 0
true_units = true
half_units = 1.5

[cascodes]
w_um = 20
l_um = 1
ng = 2

[pmos_minimum]
w_um = 0.6
l_um = 0.4
ng = 2

[narrow]
w_um = 0.58
l_um = 1
ng = 2

[odd_finger]
w_um = 1
l_um = 1
ng = 3

[nmos_short]
w_um = 1
l_um = 0.4
ng = 1

[off_grid]
w_um = 1
l_um = 1.002
ng = 1

[zero_fingers]
w_um = 1
l_um = 1
ng = 0

[true_fingers]
w_um = 1
l_um = 1
ng = true

[no_length]
w_um = 1
ng = 1
