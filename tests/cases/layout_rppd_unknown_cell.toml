# a cell that is neither a kit device nor a tap sits inside the ring
base = "layout_rppd_array.toml"

# shapes are layer, datatype and corners in um
[[extra_cell]]
name = "mystery"
shapes = [[8, 0, 1.2, 7.0, 1.4, 7.2]]

[expect]
fail = ["devices"]
text = "unknown cell mystery at (1.2, 7; 1.4, 7.2) um"
