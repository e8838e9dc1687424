# Band-gap HBT nets

# Collector, base and emitter nets of every HBT in the block's schematic, in the npn array's device order
HBT_NETS = {
    "q1": ("b0", "b0", "vss"),
    "q5": ("a", "a", "b0"),
    "q2": ("y", "b0", "e2"),
    "q4": ("x", "b4", "y"),
    "q3": ("c3", "y", "vss"),
    "q2r": ("cr", "b0", "er"),
}

# The block's ground, which the benches tie to node 0
GROUND = "vss"
