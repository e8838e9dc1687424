bandgap startup bench, a supply ramp from 0 V lasting tramp and a 100 us run

* options
* Tighten the tolerances, because the TC is a few hundred uV over the sweep. Without rshunt the
* inner nodes of the shorted dummies left the matrix singular and the sweep fell back to a failing
* transient operating point at some corners and samples. 1 Tohm from every node to ground moves
* VREF by under 10 uV.
.options gmin=1e-12 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500 rshunt=1e12

* sources: the operating point is solved at the full supply, the transient ramps from 0 V
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* load on VREF: 1 pF and a 1 nA sink
cload out 0 1p
iload out 0 dc 1n

* temperature of the run, for the check against the sweep
btemp celsius 0 v = temper
rtemp celsius 0 1

* device under test
xdut supply 0 out bandgap

* saved vectors: VREF and the nets of every HBT
.save v(out) v(celsius) v(supply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x)
.save v(xdut.b4) v(xdut.c3) v(xdut.cr) v(xdut.er)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point, then the same VREF reached along a temperature sweep from -40 C
op
wrdata point.txt v(out) v(celsius) v(xdut.z)
dc temp 27 27 1
wrdata room.txt v(out)
dc temp -40 125 5
wrdata sweep.txt v(out)

* start from a dead supply
tran 20n 100u 0 50n
wrdata ramp.txt v(out) v(supply) v(xdut.z) v(xdut.b0) v(xdut.a) v(xdut.y) v(xdut.e2) v(xdut.x) v(xdut.c3) v(xdut.cr) v(xdut.er)
.endc

.end
