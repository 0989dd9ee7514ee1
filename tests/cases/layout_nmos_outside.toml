# a second nmos row above the ring, outside it, between a dummy finger at both ends
base = "layout_nmos_stack.toml"
cell = "nmos_outside"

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
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "SINK"
outer = ["VSS", "VSS"]

[ring]
around = [0]

[expect]
fail = []
