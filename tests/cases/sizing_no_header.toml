# β-stabilized band-gap core, read by the schematic generator and the layout
variant = "start"
core_material = "rppd"
feed_ratio = 26          # mirror output over input, k

[currents]          # starting point at 27 C and tt, A
i1 = 3e-06
i2 = 3e-06
iq3 = 3e-06
replica_density = 4   # Q1 current density over Q2r's

[units]             # npn13G2 Nx = 1 instances of each device
q1 = 16
q5 = 16
q2 = 128
q4 = 16
q3 = 16
q2r = 8

[cascodes]          # MN1 and MN2, sg13_hv_nmos
w_um = 20
l_um = 1
ng = 2

[resistors.r1]
material = "rppd"
w_um = 1
l_um = 17.565
segments = 57
trim_l_um = 4.750   # one more segment of this length, 0 for none

[resistors.r2]
material = "rppd"
w_um = 1
l_um = 17.565
segments = 59
trim_l_um = 0.000   # one more segment of this length, 0 for none
tap_segments = 36   # segments between x and the tap t

[resistors.r3]
material = "rppd"
w_um = 1
l_um = 17.565
segments = 4
trim_l_um = 0.000   # one more segment of this length, 0 for none

[resistors.r4]
material = "rppd"
w_um = 1
l_um = 17.565
segments = 116
trim_l_um = 4.750   # one more segment of this length, 0 for none

[resistors.r3r]
material = "rppd"
w_um = 1
l_um = 17.565
segments = 21
trim_l_um = 0.000   # one more segment of this length, 0 for none

[resistors.upper]
material = "rhigh"
w_um = 1
l_um = 10.000
segments = 82
trim_l_um = 0.000   # one more segment of this length, 0 for none

[resistors.lower]
material = "rhigh"
w_um = 1
l_um = 10.000
segments = 118
trim_l_um = 0.000   # one more segment of this length, 0 for none

[predicted.tt]
vz_v = 2.06942
vref_v = 1.22095
tc_ppm = 12.8154
idd_max_ua = 13.8119
iq3_min_ua = 2.37969
tap_min_v = 0.385609
i1_ua = 3.14267
i2_ua = 3.04442

[predicted.ss_cold]
vz_v = 2.08343
vref_v = 1.22923
tc_ppm = 25.8603
idd_max_ua = 12.5656
iq3_min_ua = 2.22196
tap_min_v = 0.385833
i1_ua = 2.87127
i2_ua = 2.77345

[predicted.ff_hot]
vz_v = 2.05974
vref_v = 1.21525
tc_ppm = 29.0599
idd_max_ua = 15.3189
iq3_min_ua = 2.51636
tap_min_v = 0.385292
i1_ua = 3.47403
i2_ua = 3.37416

[predicted.mismatch]   # 1-sigma of VREF at tt and 27 C from the kit's mismatch terms, mV
vref_sigma_mv = 6.91941
feed_gain_mv_per_percent = 0.756738
q1 = -6.27117
q5 = 0.176932
q2 = 1.9997
q4 = -0.562091
q3 = -0.563957
q2r = 1.11207
r1 = -0.125978
r2 = 0.395939
r3 = -1.03196
r4 = 0.000900485
r3r = -0.0416553
upper = -0.90833
lower = 0.765143

[predicted.area]
core_um2 = 4523.7
divider_um2 = 2000
npn_units = 200
npn_um2 = 7203.6   # units on the array's placement pitch
