# the root's port record lies 1 um beside the feed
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
at = [12.0, 3.0]

[expect]
error = "lies on no Metal3 of net feed"
