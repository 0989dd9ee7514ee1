# mirror turned on its side: a diode-connected reference of 1 finger between two rows of 4, each
# stack between dummy fingers; the reference's top dummy sits next to its drain on IREF
base = "layout_nmos_stack.toml"
cell = "nmos_mirror"
rotation = 90
origin = [18.0, 2.0]

[[stacks]]
y = 0.0
active = 4
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[[stacks]]
y = 5.0
active = 1
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "IREF"
outer = ["VSS", "VSS"]

[[stacks]]
y = 10.0
active = 4
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[expect]
fail = []
