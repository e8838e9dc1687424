* Emitter check case: a schematic with no npn13G2
.subckt pair a b sub
XR1 a b sub rppd w=1u l=2u
.ends pair
