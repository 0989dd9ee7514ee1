# two units without dummies below the ring are no array and are printed only
base = "layout_rppd_outside_row.toml"
rows = [
  { y = -3.5, shift = -1.5, units = ["X", "Y"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[expect]
fail = []
