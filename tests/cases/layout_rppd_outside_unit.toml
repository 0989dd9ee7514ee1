# VCC carries no label and also reaches a unit below the ring, numbered first; inside the ring
# the net must be named after a terminal of the array
base = "layout_rppd_array.toml"
unlabelled = ["VCC"]
rows = [
  { y = -3.0, shift = -1.5, units = ["X"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[nets]
X = ["VSS", "VCC"]

[expect]
fail = []
