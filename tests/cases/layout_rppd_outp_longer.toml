# the OUTP track is one 5 nm grid step longer than the OUTN track
base = "layout_rppd_array.toml"

[[reshape]]
net = "OUTP"
span = [1.5, 18.505]

[expect]
fail = ["routes"]
text = "OUTN/OUTP: unequal Metal5 length, Metal5 area;"
