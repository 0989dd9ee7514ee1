# one A unit moved 20 nm right: the centroids are 10 nm apart, the limit itself
base = "layout_rppd_array.toml"

[[move]]
row = 1
column = 1
dx = 0.020

[expect]
fail = []
