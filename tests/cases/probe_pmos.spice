* probe_pmos: one PMOS finger in an n+ ring on vdd
.subckt probe_pmos d g vdd
XM1 d g vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
.ends probe_pmos
