* probe_cmim: four cap_cmim units in a 2 x 2 tile
.subckt probe_cmim top bot
XC1 top bot cap_cmim w=10u l=10u
XC2 top bot cap_cmim w=10u l=10u
XC3 top bot cap_cmim w=10u l=10u
XC4 top bot cap_cmim w=10u l=10u
.ends probe_cmim
