# the same two stacks with a tap between them are two rows, each without a dummy at its inner end
base = "layout_nmos_stacks_joined.toml"

[[taps]]
x = 7.0
y = 0.5
w = 0.6
l = 2.0

[expect]
fail = ["dummies"]
text = "right finger gate IREF, outer strip VSS, not a dummy"
