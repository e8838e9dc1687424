* Emitter check case: two npn13G2 whose le and we the PCell rounds to whole nm
.subckt pair c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=0.905u we=0.075u
XQ2 c b e sub npn13G2 Nx=1 le=0.905u we=0.075u
.ends pair
