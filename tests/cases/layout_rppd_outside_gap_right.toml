# the right dummy of the row below the ring stands 1 nm past the row gap, so the row ends in an active unit
base = "layout_rppd_outside_row.toml"

[[move]]
row = 0
column = 3
dx = 3.401

[expect]
fail = ["dummies"]
text = "row at y = -3.5 um ends right in rppd #3, not a dummy"
