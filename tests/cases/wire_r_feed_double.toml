# the feed of wire_r_feed.toml twice as long, 40 um between the straps; the root lies halfway
[[rect]]
layer = "Metal3"
box = [0.0, 0.0, 44.0, 2.0]

[[terminal]]
name = "emitter"
layer = "Metal3"
box = [0.0, 0.0, 2.0, 2.0]

[[terminal]]
name = "collector"
layer = "Metal3"
box = [42.0, 0.0, 44.0, 2.0]

[root]
layer = "Metal3"
at = [22.0, 1.0]

[expect]
gap_um = 40.0
