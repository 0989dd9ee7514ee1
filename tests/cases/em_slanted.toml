# a Metal2 wire with a 45 degree end, which the mesh does not take
[[rect]]
layer = "Metal2"
box = [0.0, 0.0, 20.0, 2.0]

[[polygon]]
layer = "Metal2"
points = [[20.0, 0.0], [22.0, 0.0], [20.0, 2.0]]

[[source]]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 2.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [19.0, 0.0, 20.0, 2.0]
share = -1.0

[expect]
error = "is not a rectangle"
