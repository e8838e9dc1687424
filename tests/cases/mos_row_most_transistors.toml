# Row of 25 transistors, one for each pattern letter
name = "mos_row_most_transistors"
device = "sg13_hv_pmos"
ring_net = "vdd"
w_um = 1
l_um = 1
ng = 1
rows = 1
pattern = "interdigitated"

[[transistor]]
name = "m1"
d = "d1"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m2"
d = "d2"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m3"
d = "d3"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m4"
d = "d4"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m5"
d = "d5"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m6"
d = "d6"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m7"
d = "d7"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m8"
d = "d8"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m9"
d = "d9"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m10"
d = "d10"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m11"
d = "d11"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m12"
d = "d12"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m13"
d = "d13"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m14"
d = "d14"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m15"
d = "d15"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m16"
d = "d16"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m17"
d = "d17"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m18"
d = "d18"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m19"
d = "d19"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m20"
d = "d20"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m21"
d = "d21"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m22"
d = "d22"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m23"
d = "d23"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m24"
d = "d24"
g = "mi"
s = "vdd"
units = 2

[[transistor]]
name = "m25"
d = "d25"
g = "mi"
s = "vdd"
units = 2
