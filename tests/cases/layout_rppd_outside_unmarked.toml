# a cell named like an rppd variant without PolyRes beside two units below the ring: it can't be told
# whether it is a dummy, so neither can it be told whether the row is an array
base = "layout_rppd_outside_pair.toml"

[[extra_cell]]
name = "rppd$9"
shapes = [[8, 2, 10.0, -4.0, 10.6, -3.7], [8, 2, 10.0, -3.3, 10.6, -3.0], [8, 0, 10.0, -4.0, 10.3, -3.0]]

[expect]
fail = ["dummies", "outside devices"]
text = "so it can't be told whether the row is an array"
