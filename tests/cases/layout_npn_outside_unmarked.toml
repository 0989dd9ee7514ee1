# a cell named like an npn13G2 variant with its three pins but no EmWind, below the ring; it is no pair
# and no row, so only the line on devices outside rings can report it
base = "layout_npn_array.toml"

[[extra_cell]]
name = "npn13G2$9"
shapes = [[8, 2, 10.0, -4.0, 10.6, -3.7], [8, 2, 10.0, -2.3, 10.6, -2.0], [10, 2, 10.1, -3.2, 10.5, -2.8],
          [8, 0, 10.0, -4.0, 10.6, -3.7], [8, 0, 10.0, -2.3, 10.6, -2.0], [10, 0, 10.1, -3.2, 10.5, -2.8]]

[expect]
fail = ["outside devices"]
text = "npn13G2$9 lacks EmWind 33/0"
