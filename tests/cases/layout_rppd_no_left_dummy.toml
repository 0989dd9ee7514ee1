# the lower row starts with an active unit
base = "layout_rppd_array.toml"

[[drop]]
row = 0
column = 0

[expect]
fail = ["dummies"]
text = "row at y = 4 um ends left in rppd #1, not a dummy"
