* probe_wells: two PMOS with bodies on vdd and vdda
.subckt probe_wells d1 g1 d2 g2 vdd vdda
XM1 d1 g1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XM2 d2 g2 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
.ends probe_wells
