# the left end finger's gate is on the gate bar, so the row starts with an active finger
base = "layout_nmos_stack.toml"

[[stacks]]
y = 0.0
active = 4
tie = [false, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[expect]
fail = ["dummies"]
text = "left finger gate IREF, outer strip VSS, not a dummy, its gate is not on its outer strip"
