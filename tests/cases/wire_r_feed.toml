# a 2 um Metal3 feed with 20 um between the emitter's strap and the collector's; the root lies halfway
[[rect]]
layer = "Metal3"
box = [0.0, 0.0, 24.0, 2.0]

[[terminal]]
name = "emitter"
layer = "Metal3"
box = [0.0, 0.0, 2.0, 2.0]

[[terminal]]
name = "collector"
layer = "Metal3"
box = [22.0, 0.0, 24.0, 2.0]

[root]
layer = "Metal3"
at = [12.0, 1.0]

[expect]
gap_um = 20.0
