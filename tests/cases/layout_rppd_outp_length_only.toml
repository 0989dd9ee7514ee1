# the OUTP track is 16 um by 0.425 um, the OUTN track 17 um by 0.4 um: equal areas, unequal lengths
base = "layout_rppd_array.toml"

[[reshape]]
net = "OUTP"
span = [1.5, 17.5]
width = 0.425

[expect]
fail = ["routes"]
text = "OUTN/OUTP: unequal Metal5 length;"
