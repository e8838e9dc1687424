Beta-stabilized band-gap cell with a Gummel-Poon npn, rail swept downwards

* models
.param bf=100
.model qgp npn (is=1e-16 bf={bf} br=1)

* options, tightened because VZ is compared with the derivation to 1 uV
.temp 25
.options tnom=25 reltol=1e-6 vntol=1e-9 abstol=1e-15

* sources: the rail, with I1 and I2 sensed in the emitters of Q1 and Q2
vz z 0 dc 3.2
vsense1 e1 0 dc 0
vsense2 e2q e2 dc 0

* device under test
r1 z a 2k
q5 a a b0 qgp
q1 b0 b0 e1 qgp
r2 z x 5555.2
r4 x b4 7555.2
q4 x b4 y qgp
q2 y b0 e2q qgp
r3 e2 0 118.58

* Q3 at the rail, its base current put back into y as the notes assume
vsense3 y b3 dc 0
q3 z b3 0 qgp
freturn 0 y vsense3 1

.control
set wr_vecnames
set wr_singlescale
* sweep down from well above the live point, where the reader starts
dc vz 3.2 0.4 -0.5m
wrdata sweep.txt v(y) v(b0) v(a) v(b4) v(e2) i(vsense1) i(vsense2)
.endc

.end
