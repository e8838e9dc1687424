bandgap ac bench, supply rejection at 1 kHz at the DC operating point

* options
* Tighten the tolerances, because the TC is a few hundred uV over the sweep. Without rshunt the
* inner nodes of the shorted dummies left the matrix singular and the sweep fell back to a failing
* transient operating point at some corners and samples. 1 Tohm from every node to ground moves
* VREF by under 10 uV.
.options gmin=1e-12 abstol=1e-14 reltol=1e-6 vntol=1e-9 itl1=500 itl2=500 rshunt=1e12

* sources
vsupply supply 0 dc {vdd} ac 1

* load on VREF: 1 pF and a 1 nA sink
cload out 0 1p
iload out 0 dc 1n

* temperature of the run, for the check against the sweep
btemp celsius 0 v = temper
rtemp celsius 0 1

* device under test
xdut supply 0 out bandgap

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

* ripple on the supply at 1 kHz
op
ac lin 1 1k 1k
let ripple_gain = mag(v(out))
wrdata ripple.txt ripple_gain
.endc

.end
