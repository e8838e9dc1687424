# npn_instances_cell parameters: a 1:8 array with two inner dummies
name = "npn_instances_cell"
units = [2, 16]         # unit instances of Q1 and Q2
pattern = "centroid"
dummy_rings = 1
model = "npn13G2"
le = "0.9u"
we = "0.07u"
