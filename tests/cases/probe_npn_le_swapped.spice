* probe_npn: four npn13G2, le=1.5u given to the one on e2 while the layout draws it on e3
.subckt probe_npn c1 b1 e1 c2 b2 e2 c3 b3 e3 c4 b4 e4 sub
XQ1 c1 b1 e1 sub npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 c2 b2 e2 sub npn13G2 Nx=1 le=1.5u we=0.07u
XQ3 c3 b3 e3 sub npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 c4 b4 e4 sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends probe_npn
