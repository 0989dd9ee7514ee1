# the row outside the ring starts with an active finger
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
tie = [false, true]
gate = "IREF"
source = "VSS"
drain = "SINK"
outer = ["VSS", "VSS"]

[expect]
fail = ["dummies"]
text = "outside rings dummies: nmos #2: 4 fingers, 3 active on gate IREF; left finger gate IREF, outer strip VSS, not a dummy"
