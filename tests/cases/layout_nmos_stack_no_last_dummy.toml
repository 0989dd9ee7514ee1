# the right end finger's gate is on the gate bar, so the row ends with an active finger
base = "layout_nmos_stack.toml"

[[stacks]]
y = 0.0
active = 4
tie = [true, false]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[expect]
fail = ["dummies"]
text = "right finger gate IREF, outer strip VSS, not a dummy, its gate is not on its outer strip"
