# the npn13G2 pair without its guard ring
base = "layout_npn_array.toml"

[ring]
draw = false

[expect]
fail = ["arrays", "unringed pairs"]
text = "(bases INN, INP)"
