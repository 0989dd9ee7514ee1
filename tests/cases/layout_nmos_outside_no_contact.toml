# a cell named nmos with a channel but no Cont on its diffusion strips, right of the ring
base = "layout_nmos_outside.toml"

[[extra_cell]]
name = "nmos"
shapes = [[1, 0, 20.0, 4.0, 21.0, 6.0], [5, 0, 20.3, 3.8, 20.7, 6.2]]

[expect]
fail = ["dummies", "outside devices"]
text = "outside rings dummies: nmos #1: its fingers were not traced, so its row can't be judged"
