# the ring's left side is cut by one 5 nm grid step
base = "layout_rppd_array.toml"

[ring]
gap = 0.005

[expect]
fail = ["ring"]
text = "open, gap at (0, 8; 1, 8.005) um"
