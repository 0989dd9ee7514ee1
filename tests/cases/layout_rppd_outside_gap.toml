# the right dummy of the row below the ring stands exactly the row gap of 5 um off its neighbour
base = "layout_rppd_outside_row.toml"

[[move]]
row = 0
column = 3
dx = 3.4

[expect]
fail = []
