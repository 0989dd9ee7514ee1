# the left end gate is tied to its outer strip, but that strip is on the active gate net
base = "layout_nmos_stack.toml"

[[stacks]]
y = 0.0
active = 4
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["IREF", "VSS"]

[expect]
fail = ["dummies"]
text = "left finger gate IREF, outer strip IREF, not a dummy, its gate is on the active fingers' gate net"
