npn_1to8 pair bench, both halves diode-connected at 1 uA

* models and cells
.lib cornerHBT.lib hbt_typ
.include ../cells/npn_1to8.spice

* options
.temp 27

* sources: each half fed 1 uA from the supply
vsupply supply 0 dc {vdd}
ibias1 supply base1 dc 1u
ibias2 supply base2 dc 1u

* device under test
xdut base1 base1 0 base2 base2 0 0 npn_1to8

.control
set num_threads=1
op
let vb1_v = v(base1)
let vb2_v = v(base2)
let dvbe_mv = 1000 * (vb1_v - vb2_v)
print vb1_v vb2_v dvbe_mv
.endc

.end
