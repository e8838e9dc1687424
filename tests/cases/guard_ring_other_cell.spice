* Guard-ring check case: a schematic that holds another cell only
.subckt other_cell r1_a r1_b sub
XR1 r1_a r1_b sub rppd w=1u l=2.255u
.ends other_cell
