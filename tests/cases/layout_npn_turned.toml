# the npn13G2 pair with its lower row turned by 180 degrees, so that base pins lie above collector pins
base = "layout_npn_array.toml"
rows = [
  { y = 5.0, shift = 0.3, rotation = 180, units = ["D", "B", "A", "D"] },
  { y = 15.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[expect]
fail = []
