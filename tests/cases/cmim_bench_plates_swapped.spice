* cmim_bench_plates.spice with its plates swapped: the bottom plate and its wiring on port plus
.subckt cmim_tile plus minus
X0 minus plus cap_cmim l=18.2u w=18.2u
X1 minus plus cap_cmim l=18.2u w=18.2u
X2 minus plus cap_cmim l=18.2u w=18.2u
X3 minus plus cap_cmim l=18.2u w=18.2u
Cw0 plus minus 5.37424e-15
Cw1 plus untied_substrate 1.46193e-14
Cw2 minus untied_substrate 5.50114e-15
Rsubstrate untied_substrate 0 1m
.ends cmim_tile
