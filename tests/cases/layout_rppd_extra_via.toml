# one more Via4 cut on the OUTN track than on the OUTP track
base = "layout_rppd_array.toml"

[[extra_via]]
net = "OUTN"
x = 18.0

[expect]
fail = ["routes"]
text = "OUTN/OUTP: unequal Via4 count;"
