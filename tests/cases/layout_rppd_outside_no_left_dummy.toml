# the row below the ring starts with an active unit
base = "layout_rppd_outside_row.toml"
rows = [
  { y = -3.5, shift = -1.5, units = ["X", "X", "Y", "D"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[expect]
fail = ["dummies"]
text = "rppd #1, rppd #2, rppd #3, rppd #4 in one row at y = -3.5 um: 4 units, 1 dummy; row at y = -3.5 um ends left in rppd #1, not a dummy"
