# the drawing-off source lies beyond the wire's end
[[rect]]
layer = "Metal2"
box = [0.0, 0.0, 20.0, 2.0]

[[source]]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 2.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [21.0, 0.0, 22.0, 2.0]
share = -1.0

[expect]
error = "touches no Metal2"
