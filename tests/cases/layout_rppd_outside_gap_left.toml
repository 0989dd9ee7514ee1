# the left dummy of the row below the ring stands 1 nm past the row gap, so the row starts with an active unit;
# the tracks reach left to the moved dummy's stubs
base = "layout_rppd_outside_row.toml"

[[move]]
row = 0
column = 0
dx = -3.401

[route]
span = [-2.0, 18.5]

[expect]
fail = ["dummies"]
text = "row at y = -3.5 um ends left in rppd #2, not a dummy"
