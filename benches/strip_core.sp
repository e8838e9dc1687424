rppd_strip ratio bench, each core resistor driven from a to b with the tap of R2 left open

* sources: every a end at the drive, every b end and the substrate at ground
.param drive=0.1
vr1 r1_a 0 dc {drive}
vr2 r2_a 0 dc {drive}
vr3 r3_a 0 dc {drive}
vr4 r4_a 0 dc {drive}
vr3r r3r_a 0 dc {drive}

* device under test
xdut r1_a 0 r2_a r2_t 0 r3_a 0 r4_a 0 r3r_a 0 0 rppd_strip

.control
set num_threads=1
set numdgt=10
op

* resistor values in kohm, and R2 from a to the open tap
let r1_kohm = v(r1_a) / -i(vr1) / 1000
let r2_kohm = v(r2_a) / -i(vr2) / 1000
let r3_kohm = v(r3_a) / -i(vr3) / 1000
let r4_kohm = v(r4_a) / -i(vr4) / 1000
let r3r_kohm = v(r3r_a) / -i(vr3r) / 1000
let r2_tap_kohm = (v(r2_a) - v(r2_t)) / -i(vr2) / 1000

* ratios
let r2_r1 = r2_kohm / r1_kohm
let r2_r3 = r2_kohm / r3_kohm
let r4_r12 = r4_kohm / (r1_kohm + r2_kohm)
let r3r_r3 = r3r_kohm / r3_kohm
let r2_tap = r2_tap_kohm / r2_kohm
print r1_kohm r2_kohm r3_kohm r4_kohm r3r_kohm r2_tap_kohm r2_r1 r2_r3 r4_r12 r3r_r3 r2_tap
.endc

.end
