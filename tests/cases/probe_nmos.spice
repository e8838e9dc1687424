* probe_nmos: one NMOS finger in a p+ ring on sub
.subckt probe_nmos d g sub
XM1 d g sub sub sg13_lv_nmos w=2u l=0.5u ng=1
.ends probe_nmos
