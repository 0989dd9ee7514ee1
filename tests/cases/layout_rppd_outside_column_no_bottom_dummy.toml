# the row below the ring turned by 90 degrees into a column, its lowest unit active; each unit gets
# a shift of its own so that the Metal4 stubs of the column stay apart
base = "layout_rppd_outside_row.toml"
rows = [
  { y = -12.5, shift = -0.6, rotation = 90, units = ["X"] },
  { y = -9.5, shift = -0.1, rotation = 90, units = ["X"] },
  { y = -6.5, shift = 0.4, rotation = 90, units = ["Y"] },
  { y = -3.5, shift = 0.9, rotation = 90, units = ["D"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[expect]
fail = ["dummies"]
