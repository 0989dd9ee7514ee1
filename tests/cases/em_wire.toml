# a 2 um Metal2 wire 20 um long, fed over its first um and drawn off over its last
[[rect]]
layer = "Metal2"
box = [0.0, 0.0, 20.0, 2.0]

[[source]]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 2.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [19.0, 0.0, 20.0, 2.0]
share = -1.0
