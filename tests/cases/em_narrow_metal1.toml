# a 0.2 um Metal1 line, within the narrow range that is rated by current rather than by width
[[rect]]
layer = "Metal1"
box = [0.0, 0.0, 10.0, 0.2]

[[source]]
layer = "Metal1"
box = [0.0, 0.0, 0.5, 0.2]
share = 1.0

[[source]]
layer = "Metal1"
box = [9.5, 0.0, 10.0, 0.2]
share = -1.0
