# the last unit of the replica string is longer, so the five units are no string of one unit cell
base = "layout_rppd_string.toml"

[[resize]]
row = 0
column = 5
params = { w = "2u", l = "5u" }

[expect]
fail = ["pairs", "centroid", "routes"]
