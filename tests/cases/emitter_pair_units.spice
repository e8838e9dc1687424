* Emitter check case: the same two sizes written in other units
.subckt pair c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=900n we=70n
XQ2 c b e sub npn13G2 nx=1 le=0.9e-6 we=7e-8
.ends pair
