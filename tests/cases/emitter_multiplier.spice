* Emitter check case: one instance with m=2 for two drawn units
.subckt pair c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u m=2
.ends pair
