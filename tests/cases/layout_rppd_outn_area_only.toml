# the OUTN track is one grid step longer and one narrower than the OUTP track: equal lengths, unequal areas
base = "layout_rppd_array.toml"

[[reshape]]
net = "OUTN"
span = [1.5, 18.505]
width = 0.395

[expect]
fail = ["routes"]
text = "OUTN/OUTP: unequal Metal5 area;"
