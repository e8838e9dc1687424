# Design file of the strip tests

[resistors.ra]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 4
trim_l_um = 0.75

[resistors.rb]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 6
trim_l_um = 0.000
tap_segments = 2

[resistors.rp]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 3
trim_l_um = 0

[resistors.high]
material = "rhigh"
w_um = 1
l_um = 2.5
segments = 3
trim_l_um = 0

[resistors.longer]
material = "rppd"
w_um = 1
l_um = 2.505
segments = 3
trim_l_um = 0

[resistors.wider]
material = "rppd"
w_um = 1.005
l_um = 2.5
segments = 3
trim_l_um = 0

[resistors.narrow]
material = "rppd"
w_um = 0.495
l_um = 2.5
segments = 3
trim_l_um = 0

[resistors.off_grid]
material = "rppd"
w_um = 1
l_um = 2.502
segments = 3
trim_l_um = 0

[resistors.no_segments]
material = "rppd"
w_um = 1
l_um = 2.5
trim_l_um = 0

[resistors.text_width]
material = "rppd"
w_um = "1u"
l_um = 2.5
segments = 3
trim_l_um = 0

[resistors.zero]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 0
trim_l_um = 0

[resistors.negative_trim]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 3
trim_l_um = -0.75

[resistors.tap_at_end]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 6
trim_l_um = 0
tap_segments = 6

[resistors.no_tap]
material = "rppd"
w_um = 1
l_um = 2.5
segments = 6
trim_l_um = 0
