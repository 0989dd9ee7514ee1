# the right dummy of the upper row is moved onto the ring's right side
base = "layout_rppd_array.toml"

[[move]]
row = 1
column = 3
dx = 2.0

[expect]
fail = ["ring", "dummies"]
text = "crossed by rppd #8"
