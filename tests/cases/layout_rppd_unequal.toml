# one A unit against three B units: no equal pair, the centroid distance is printed only
base = "layout_rppd_array.toml"
rows = [
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "B", "B", "D"] },
]

[expect]
fail = []
