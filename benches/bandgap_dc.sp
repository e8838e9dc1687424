bandgap dc bench, a temperature sweep at the corner's supply with four loads on VREF

* options
* Tighten the tolerances, because the TC is a few hundred uV over the sweep. Without rshunt the
* inner nodes of the shorted dummies left the matrix singular and the sweep fell back to a failing
* transient operating point at some corners and samples. 1 Tohm from every node to ground moves
* VREF by under 10 uV.
.options gmin=1e-12 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500 rshunt=1e12

* sources
vsupply supply 0 dc {vdd}

* load on VREF: ksink times 1 nA, plus kleak times a sink that doubles every 10 C up to 1 nA at 125 C.
* The leakage term is written with exp, because ngspice's pow failed to converge in this sweep.
vksink ksink 0 dc 0
vkleak kleak 0 dc 0
bload out 0 i = v(ksink) * 1n + v(kleak) * 1n * exp(0.0693147 * (temper - 125))

* device under test
xdut supply 0 out bandgap

* saved vectors: the nets of every HBT and the collector current of each unit of Q3
.save v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4)
.save v(xdut.c3) v(xdut.cr) v(xdut.er)
.save @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic]
.save @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic]
.save @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic]
.save @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic]
.save @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic]
.save @q.xdut.xnpn.xq5_16.qnpn13g2[ic]

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* load 0: none
dc temp 27 27 1
wrdata room_0.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]
dc temp -40 125 5
wrdata sweep_0.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]

* load 1: a constant 1 nA sink
alter vksink dc = 1
dc temp 27 27 1
wrdata room_1.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]
dc temp -40 125 5
wrdata sweep_1.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]

* load 2: the leakage-like sink
alter vksink dc = 0
alter vkleak dc = 1
dc temp 27 27 1
wrdata room_2.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]
dc temp -40 125 5
wrdata sweep_2.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]

* load 3: the leakage-like source
alter vkleak dc = -1
dc temp 27 27 1
wrdata room_3.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]
dc temp -40 125 5
wrdata sweep_3.txt v(out) i(vsupply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er) @q.xdut.xnpn.xq5_1.qnpn13g2[ic] @q.xdut.xnpn.xq5_2.qnpn13g2[ic] @q.xdut.xnpn.xq5_3.qnpn13g2[ic] @q.xdut.xnpn.xq5_4.qnpn13g2[ic] @q.xdut.xnpn.xq5_5.qnpn13g2[ic] @q.xdut.xnpn.xq5_6.qnpn13g2[ic] @q.xdut.xnpn.xq5_7.qnpn13g2[ic] @q.xdut.xnpn.xq5_8.qnpn13g2[ic] @q.xdut.xnpn.xq5_9.qnpn13g2[ic] @q.xdut.xnpn.xq5_10.qnpn13g2[ic] @q.xdut.xnpn.xq5_11.qnpn13g2[ic] @q.xdut.xnpn.xq5_12.qnpn13g2[ic] @q.xdut.xnpn.xq5_13.qnpn13g2[ic] @q.xdut.xnpn.xq5_14.qnpn13g2[ic] @q.xdut.xnpn.xq5_15.qnpn13g2[ic] @q.xdut.xnpn.xq5_16.qnpn13g2[ic]
.endc

.end
