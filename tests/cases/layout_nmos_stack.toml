# nmos row of 4 fingers between a dummy finger at both ends, each dummy gate tied to its outer strip
cell = "nmos_stack"
finger_w = 3.0
l = 0.5
origin = [6.0, 4.0]
rotation = 0

# source on odd strips, drain on even strips, the two end strips on the outer nets
[[stacks]]
y = 0.0
active = 4
tie = [true, true]
gate = "IREF"
source = "VSS"
drain = "TAIL"
outer = ["VSS", "VSS"]

[ring]
margin = 1.0
width = 1.0

[expect]
fail = []
