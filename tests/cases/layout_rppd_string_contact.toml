# the links L1 and L4 run out of the ring to a contact in a cell of their own, so they join no string
base = "layout_rppd_string.toml"

# shapes are layer, datatype and corners in um: a Metal5 spur off each track down to Cont
[[extra_cell]]
name = "tie"
shapes = [
  [67, 0, -3.0, 9.4, 1.6, 9.8], [66, 0, -2.595, 9.505, -2.405, 9.695], [50, 0, -2.7, 9.4, -2.3, 9.8],
  [49, 0, -2.595, 9.505, -2.405, 9.695], [30, 0, -2.7, 9.4, -2.3, 9.8], [29, 0, -2.595, 9.505, -2.405, 9.695],
  [10, 0, -2.7, 9.4, -2.3, 9.8], [19, 0, -2.595, 9.505, -2.405, 9.695], [8, 0, -2.7, 9.4, -2.3, 9.8],
  [6, 0, -2.58, 9.52, -2.42, 9.68],
  [67, 0, -3.0, 11.2, 1.6, 11.6], [66, 0, -2.595, 11.305, -2.405, 11.495], [50, 0, -2.7, 11.2, -2.3, 11.6],
  [49, 0, -2.595, 11.305, -2.405, 11.495], [30, 0, -2.7, 11.2, -2.3, 11.6], [29, 0, -2.595, 11.305, -2.405, 11.495],
  [10, 0, -2.7, 11.2, -2.3, 11.6], [19, 0, -2.595, 11.305, -2.405, 11.495], [8, 0, -2.7, 11.2, -2.3, 11.6],
  [6, 0, -2.58, 11.32, -2.42, 11.48],
]

[expect]
fail = ["centroid", "routes"]
