* cmim_tile in the form of its extracted netlist, with the wiring capacitances that
* signoff sim signoff/primitives.toml cmim --corner tt extracted from build/gds/cmim_tile.gds
.subckt cmim_tile plus minus
X0 plus minus cap_cmim l=18.2u w=18.2u
X1 plus minus cap_cmim l=18.2u w=18.2u
X2 plus minus cap_cmim l=18.2u w=18.2u
X3 plus minus cap_cmim l=18.2u w=18.2u
Cw0 minus plus 5.37424e-15
Cw1 minus untied_substrate 1.46193e-14
Cw2 plus untied_substrate 5.50114e-15
Rsubstrate untied_substrate 0 1m
.ends cmim_tile
