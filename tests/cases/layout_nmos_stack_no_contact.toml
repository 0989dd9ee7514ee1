# a cell named nmos with a channel but no Cont on its diffusion strips beside the row
base = "layout_nmos_stack.toml"

[[extra_cell]]
name = "nmos"
shapes = [[1, 0, 13.0, 4.0, 14.0, 6.0], [5, 0, 13.3, 3.8, 13.7, 6.2]]

[expect]
fail = ["devices", "dummies"]
text = "diffusion strip 1 of 2 has no Cont"
