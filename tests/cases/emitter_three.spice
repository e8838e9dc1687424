* Emitter check case: three npn13G2, one more than the pair layout draws
.subckt pair c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends pair
