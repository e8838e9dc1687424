* Small band-gap netlist in the shape of cells/bandgap.spice, for the schematic study's netlist edits

.subckt bandgap_npn c1 b1 e1 c2 b2 e2 c3 b3 e3 c4 b4 e4 c5 b5 e5 c6 b6 e6 sub
XQ1_1 c1 b1 e1 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ2_1 c2 b2 e2 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ3_1 c3 b3 e3 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ3_2 c3 b3 e3 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ4_1 c4 b4 e4 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ5_1 c5 b5 e5 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ5_2 c5 b5 e5 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ5_3 c5 b5 e5 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XQ6_1 c6 b6 e6 sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
XD1 sub sub sub sub npn13G2 Nx=1 le=0.9u we=0.07u selft=0
.ends bandgap_npn

.subckt hvp_mirror mi vdd mo
XMI_1 mi mi vdd vdd sg13_hv_pmos w=4u l=10u ng=1
XMO_1 mo mi vdd vdd sg13_hv_pmos w=4u l=10u ng=1
XMO_2 mo mi vdd vdd sg13_hv_pmos w=4u l=10u ng=1
.ends hvp_mirror

.subckt bandgap_startup vdd z mi vss
XMSWITCH_1 mi sn sw_1 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMSWITCH_2 sw_1 sn vss vss sg13_hv_nmos w=0.3u l=10u ng=1
.ends bandgap_startup

.subckt bandgap vdd vss vref
xnpn b0 b0 vss a a b0 y b0 e2 x b4 y c3 y vss cr b0 er vss bandgap_npn
xmirror mi vdd z hvp_mirror
xstartup vdd z mi vss bandgap_startup
.ends bandgap
