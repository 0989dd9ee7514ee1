# a cell named like an rppd variant without PolyRes, alone below the ring; a lone unit is no row, so
# only the line on devices outside rings can report it
base = "layout_rppd_array.toml"

[[extra_cell]]
name = "rppd$9"
shapes = [[8, 2, 10.0, -4.0, 10.6, -3.7], [8, 2, 10.0, -3.3, 10.6, -3.0], [8, 0, 10.0, -4.0, 10.3, -3.0]]

[expect]
fail = ["outside devices"]
text = "rppd$9 lacks PolyRes 128/0"
