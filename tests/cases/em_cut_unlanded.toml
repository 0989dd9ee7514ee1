# a Via1 cut on Metal1 with no Metal2 over it
[[rect]]
layer = "Metal1"
box = [0.0, 0.0, 12.0, 10.0]

[[rect]]
layer = "Metal2"
box = [10.0, 0.0, 22.0, 10.0]

[[cut]]
layer = "Via1"
size = 0.19
at = [[10.5, 4.0], [5.0, 4.0]]

[[source]]
layer = "Metal1"
box = [0.0, 0.0, 1.0, 10.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [21.0, 0.0, 22.0, 10.0]
share = -1.0

[expect]
error = "has no Metal2 over it"
