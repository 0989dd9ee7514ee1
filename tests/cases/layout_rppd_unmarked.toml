# a cell named like an rppd variant, with two Metal1 pins tied together but no PolyRes marking, inside the ring;
# an unconfirmed device is never taken for a dummy, so its row fails too
base = "layout_rppd_array.toml"

[[extra_cell]]
name = "rppd$9"
shapes = [[8, 2, 1.2, 10.0, 1.8, 10.3], [8, 2, 1.2, 12.0, 1.8, 12.3], [8, 0, 1.2, 10.0, 1.5, 12.3]]

[expect]
fail = ["devices", "dummies"]
text = "rppd$9 lacks PolyRes 128/0"
