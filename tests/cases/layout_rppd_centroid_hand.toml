# one A unit moved 22 nm right: the centroids are 11 nm apart
base = "layout_rppd_array.toml"

[[move]]
row = 1
column = 1
dx = 0.022

[expect]
fail = ["centroid"]
text = "11.0 nm apart (over the 10 nm limit)"
