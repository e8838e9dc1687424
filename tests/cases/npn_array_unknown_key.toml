# Bad npn array: a key that the template does not read
name = "npn_array_bad"
units = [1, 8]
pattern = "centroid"
dummy_rings = 1
dummy_ring_count = 2
model = "npn13G2"
le = "0.9u"
we = "0.07u"
