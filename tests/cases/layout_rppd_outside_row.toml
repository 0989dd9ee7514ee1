# a row of two units between dummies below the ring, outside it
base = "layout_rppd_array.toml"
rows = [
  { y = -3.5, shift = -1.5, units = ["D", "X", "Y", "D"] },
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

[nets]
X = ["VSS", "VCC"]
Y = ["VCC", "VSS"]

[expect]
fail = []
