# a cell named npn13G2 with EmWind and drawn metal but no pins, below the ring
base = "layout_npn_array.toml"

[[extra_cell]]
name = "npn13G2"
shapes = [[33, 0, 10.2, -3.1, 10.4, -2.9], [8, 0, 10.0, -4.0, 10.6, -3.7], [10, 0, 10.1, -3.2, 10.5, -2.8]]

[expect]
fail = ["outside devices"]
text = "has 0 Metal1 and 0 Metal2 pins, not 2 and 1"
