* Guard-ring check case: a finger count that is not a number
.subckt rings r1_a r1_b sub
XR1 r1_a r1_b sub rppd w=1u l=2.255u
XM1 r1_a r1_b r1_a sub sg13_hv_nmos w=1u l=1u ng=two
.ends rings
