# one A unit is drawn 2.2 um wide instead of 2 um; its wider end pin also makes OUTP's Metal1 longer than OUTN's
base = "layout_rppd_array.toml"

[[resize]]
row = 1
column = 1
params = { w = "2.2u", l = "4u" }

[expect]
fail = ["pairs", "routes"]
text = "unit cells differ within M1/M2"
