* probe_nmos: one NMOS finger in a p+ ring on sub, and two dummy lines that fell after .ends
.subckt probe_nmos d g sub
XM1 d g sub sub sg13_lv_nmos w=2u l=0.5u ng=1
.ends probe_nmos
XD1 sub sub sub sub sg13_lv_nmos w=2u l=0.5u ng=1
XD2 sub sub sub sub sg13_lv_nmos w=2u l=0.5u ng=1
.end
