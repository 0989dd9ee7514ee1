# the upper row ends with an active unit
base = "layout_rppd_array.toml"

[[drop]]
row = 1
column = 3

[expect]
fail = ["dummies"]
text = "row at y = 12 um ends right in rppd #7, not a dummy"
