# the row below the ring ends with an active unit
base = "layout_rppd_outside_row.toml"
rows = [
  { y = -3.5, shift = -1.5, units = ["D", "X", "Y", "Y"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[expect]
fail = ["dummies"]
text = "row at y = -3.5 um ends right in rppd #4, not a dummy"
