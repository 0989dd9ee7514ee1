# two wires that do not touch, each with one source, so that neither current has a way out
[[rect]]
layer = "Metal2"
box = [0.0, 0.0, 10.0, 2.0]

[[rect]]
layer = "Metal2"
box = [12.0, 0.0, 22.0, 2.0]

[[source]]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 2.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [21.0, 0.0, 22.0, 2.0]
share = -1.0

[expect]
error = "has no way out"
