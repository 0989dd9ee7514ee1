# two Metal2 wires of 1 um and 3 um in parallel between two plates, the narrow one above
[[rect]]
layer = "Metal2"
box = [0.0, 0.0, 5.0, 10.0]

[[rect]]
layer = "Metal2"
box = [45.0, 0.0, 50.0, 10.0]

[[rect]]
layer = "Metal2"
box = [5.0, 8.0, 45.0, 9.0]

[[rect]]
layer = "Metal2"
box = [5.0, 1.0, 45.0, 4.0]

[[source]]
layer = "Metal2"
box = [0.0, 0.0, 1.0, 10.0]
share = 1.0

[[source]]
layer = "Metal2"
box = [49.0, 0.0, 50.0, 10.0]
share = -1.0

[expect]
narrow = [5.0, 8.0, 45.0, 9.0]
