# β-stabilized band-gap core, read by the schematic generator and the layout
variant = "i1_9u_i2_2u"
core_material = "rppd"
feed_ratio = 14          # mirror output over input, k

[currents]          # starting point at 27 C and tt, A
i1 = 9e-06
i2 = 2e-06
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

[mirror]            # feed mirror, sg13_hv_pmos units of w_um over ng fingers
w_um = 4
l_um = 10
ng = 1
input_units = 1
output_units = 14   # feed_ratio times the input's

[startup.pull_up]   # weak pull-up of sn, gate on z
device = "sg13_hv_pmos"
w_um = 0.3
l_um = 10
ng = 1
series = 2   # equal devices in series

[startup.sense]     # pulls sn down once z is up
device = "sg13_hv_nmos"
w_um = 1
l_um = 2
ng = 1
series = 1   # equal devices in series

[startup.level]     # diode from dn to vss
device = "sg13_hv_nmos"
w_um = 1
l_um = 2
ng = 1
series = 1   # equal devices in series

[startup.switch]    # draws current out of mi while sn is high
device = "sg13_hv_nmos"
w_um = 0.3
l_um = 10
ng = 1
series = 2   # equal devices in series

# no decoupling capacitors, because the ac and start-up benches showed none worth its area

[resistors.r1]
material = "rppd"
w_um = 1
l_um = 45.875
segments = 8
trim_l_um = 2.475   # one more segment of this length, 0 for none

[resistors.r2]
material = "rppd"
w_um = 1
l_um = 45.875
segments = 36
trim_l_um = 0.000   # one more segment of this length, 0 for none
tap_segments = 21   # segments between x and the tap t

[resistors.r3]
material = "rppd"
w_um = 1
l_um = 45.875
segments = 4
trim_l_um = 0.000   # one more segment of this length, 0 for none

[resistors.r4]
material = "rppd"
w_um = 1
l_um = 45.875
segments = 44
trim_l_um = 2.475   # one more segment of this length, 0 for none

[resistors.r3r]
material = "rppd"
w_um = 1
l_um = 45.875
segments = 3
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
vz_v = 2.07259
vref_v = 1.22283
tc_ppm = 11.6856
idd_max_ua = 20.3885
iq3_min_ua = 2.70886
z_max_kohm = 12.2379
vz_max_v = 2.07375
vce2_min_v = 0.353002
tap_min_v = 0.374075
i1_ua = 8.13903
i2_ua = 1.95789
vce3_min_v = 0.82001
vce3_max_v = 0.919838

[predicted.ss_cold]
vz_v = 2.08655
vref_v = 1.23107
tc_ppm = 37.6544
idd_max_ua = 18.55
iq3_min_ua = 2.51247
z_max_kohm = 13.1945
vz_max_v = 2.0948
vce2_min_v = 0.360448
tap_min_v = 0.374476
i1_ua = 7.43122
i2_ua = 1.78385
vce3_min_v = 0.799028
vce3_max_v = 0.886455

[predicted.ff_hot]
vz_v = 2.06323
vref_v = 1.21731
tc_ppm = 23.3291
idd_max_ua = 22.6232
iq3_min_ua = 2.89243
z_max_kohm = 11.4612
vz_max_v = 2.06493
vce2_min_v = 0.347684
tap_min_v = 0.373729
i1_ua = 9.00733
i2_ua = 2.17128
vce3_min_v = 0.849012
vce3_max_v = 0.958176

[predicted.bcs_wcs]
vz_v = 2.05485
vref_v = 1.21236
tc_ppm = 36.2315
idd_max_ua = 18.5606
iq3_min_ua = 2.53537
z_max_kohm = 13.0753
vz_max_v = 2.05865
vce2_min_v = 0.342435
tap_min_v = 0.373992
i1_ua = 7.3988
i2_ua = 1.7798
vce3_min_v = 0.803927
vce3_max_v = 0.910818

[predicted.mismatch_cold]   # 1-sigma of VREF at tt and -40 C from the kit's mismatch terms, mV
temp_c = -40
vref_sigma_mv = 3.81974
feed_gain_mv_per_percent = 0.648935
q1 = -3.28052
q5 = 0.0780158
q2 = 0.944692
q4 = -0.375798
q3 = -0.375619
q2r = 0.964661
r1 = -0.0857144
r2 = 0.210877
r3 = -0.498342
r4 = 0.000226242
r3r = -0.0577369
upper = -0.910684
lower = 0.764445

[predicted.mismatch_room]   # 1-sigma of VREF at tt and 27 C from the kit's mismatch terms, mV
temp_c = 27
vref_sigma_mv = 4.88346
feed_gain_mv_per_percent = 0.859208
q1 = -4.27793
q5 = 0.100842
q2 = 1.22691
q4 = -0.487837
q3 = -0.487213
q2r = 1.27626
r1 = -0.111074
r2 = 0.274283
r3 = -0.647753
r4 = 0.000506049
r3r = -0.0764658
upper = -0.910534
lower = 0.765346

[predicted.mismatch_hot]   # 1-sigma of VREF at tt and 125 C from the kit's mismatch terms, mV
temp_c = 125
vref_sigma_mv = 6.53631
feed_gain_mv_per_percent = 1.20467
q1 = -5.78913
q5 = 0.132511
q2 = 1.6771
q4 = -0.643223
q3 = -0.654978
q2r = 1.78673
r1 = -0.147972
r2 = 0.370547
r3 = -0.870013
r4 = 0.00102413
r3r = -0.107298
upper = -0.910016
lower = 0.767

[predicted.area]
core_um2 = 4363.08
divider_um2 = 2000
npn_units = 200
npn_um2 = 7203.6   # units on the array's placement pitch
