* LU.b test schematic with one sg13_hv_pmos and no substrate net
.subckt lu_case d g s vdd
XM1 d g s vdd sg13_hv_pmos w=1u l=1u ng=1
.ends lu_case
