# a Metal1 plate and a Metal2 plate that overlap over 3 x 2 Via1 cuts, fed on Metal1 and drawn off on Metal2
[[rect]]
layer = "Metal1"
box = [0.0, 0.0, 12.0, 10.0]

[[rect]]
layer = "Metal2"
box = [10.0, 0.0, 22.0, 10.0]

[[cut]]
layer = "Via1"
size = 0.19
at = [[10.5, 4.0], [10.98, 4.0], [11.46, 4.0], [10.5, 4.48], [10.98, 4.48], [11.46, 4.48]]

[[source]]
layer = "Metal1"
box = [0.0, 0.0, 1.0, 10.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [21.0, 0.0, 22.0, 10.0]
share = -1.0
