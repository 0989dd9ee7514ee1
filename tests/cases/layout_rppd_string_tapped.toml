# the links L1 and L4 also reach a unit below the ring, so they join no string and R1 and R5 stand alone
base = "layout_rppd_string.toml"
rows = [
  { y = 5.0, shift = 0.0, units = ["D", "R1", "R2", "R3", "R4", "R5", "D"] },
  { y = -3.5, shift = -1.5, units = ["X1", "X4"] },
]
move = [{ row = 1, column = 0, dx = 4.0 }, { row = 1, column = 1, dx = 16.0 }]

[nets]
X1 = ["VSS", "L1"]
X4 = ["VSS", "L4"]

[expect]
fail = ["centroid", "routes"]
