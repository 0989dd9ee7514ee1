# the right dummy of the row below the ring sits 1 nm above the row's centre line
base = "layout_rppd_outside_row.toml"

[[move]]
row = 0
column = 3
dy = 0.001

[expect]
fail = ["dummies"]
text = "row at y = -3.5 um ends right in rppd #3, not a dummy"
