# one A unit moved 21 nm right: the centroids are 10.5 nm apart
base = "layout_rppd_array.toml"

[[move]]
row = 1
column = 1
dx = 0.021

[expect]
fail = ["centroid"]
text = "10.5 nm apart (over the 10 nm limit)"
