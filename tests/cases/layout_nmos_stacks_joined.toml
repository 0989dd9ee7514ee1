# two stacks on one line with nothing between them form one row, dummies only at its two ends
base = "layout_nmos_stack.toml"
cell = "nmos_joined"

[[stacks]]
y = 0.0
active = 4
tie = [true, false]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[[stacks]]
x = 9.0
y = 0.0
active = 4
tie = [false, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[expect]
fail = []
