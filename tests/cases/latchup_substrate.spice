* LU.b test schematic with one npn13G2 on the substrate net sub
.subckt lu_case c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends lu_case
