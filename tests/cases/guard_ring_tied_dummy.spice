* Guard-ring check case: the resistor is a dummy tied to the ring net
.subckt rings sub
XD1 sub sub sub rppd w=1u l=2.255u
.ends rings
