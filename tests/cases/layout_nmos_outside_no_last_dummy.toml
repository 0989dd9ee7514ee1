# the row outside the ring ends with an active finger
base = "layout_nmos_outside.toml"

[[stacks]]
y = 0.0
active = 4
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[[stacks]]
y = 10.0
active = 2
tie = [true, false]
gate = "IREF"
source = "VSS"
drain = "SINK"
outer = ["VSS", "VSS"]

[expect]
fail = ["dummies"]
text = "right finger gate IREF, outer strip VSS, not a dummy, its gate is not on its outer strip"
