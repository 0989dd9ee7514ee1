# the collector's pin box lies 2 um past the end of the feed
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
box = [26.0, 0.0, 28.0, 2.0]

[root]
layer = "Metal3"
at = [12.0, 1.0]

[expect]
error = "terminal collector of net feed has no Metal3"
