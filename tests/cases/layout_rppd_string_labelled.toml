# the links L1 and L4 carry labels, so they join no string and R1 and R5 stand alone
base = "layout_rppd_string.toml"
unlabelled = ["L2", "L3"]

[expect]
fail = ["centroid", "routes"]
