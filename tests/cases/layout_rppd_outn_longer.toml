# the OUTN track is one 5 nm grid step longer than the OUTP track
base = "layout_rppd_array.toml"

[[reshape]]
net = "OUTN"
span = [1.5, 18.505]

[expect]
fail = ["routes"]
text = "OUTN/OUTP: unequal Metal5 length, Metal5 area;"
