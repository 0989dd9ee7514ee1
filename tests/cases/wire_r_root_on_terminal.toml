# the root's port record lies on the emitter's strap, so the emitter is the root itself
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
at = [1.0, 1.0]

[expect]
gap_um = 20.0
