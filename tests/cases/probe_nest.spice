* probe_nest: an NMOS and a dummy tied to sub
.subckt probe_nest d g sub
XM1 d g sub sub sg13_lv_nmos w=2u l=0.5u ng=1
XD1 sub sub sub sub sg13_lv_nmos w=2u l=0.5u ng=1
.ends probe_nest
