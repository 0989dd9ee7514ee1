# a 0.3 um Metal3 line, at the top of the narrow range
[[rect]]
layer = "Metal3"
box = [0.0, 0.0, 10.0, 0.3]

[[source]]
layer = "Metal3"
box = [0.0, 0.0, 0.5, 0.3]
share = 1.0

[[source]]
layer = "Metal3"
box = [9.5, 0.0, 10.0, 0.3]
share = -1.0
