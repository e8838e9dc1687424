# Garbled design file
[mirror]
w_um = 4
l_um = [10
ng = 1
