# every unit is a dummy, so the array has no matched device
base = "layout_rppd_array.toml"
rows = [
  { y = 4.0, shift = 0.3, units = ["D", "D", "D", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "D", "D", "D"] },
]

[expect]
fail = ["pairs"]
text = "no matched device, every unit is a dummy or none was found"
