# nmos pair: A B over B A between dummies, in a closed guard ring, gates contacted above each unit
cell = "nmos_array"
pcell = "nmos"
params = { model = "sg13_lv_nmos", w = "2u", l = "0.5u", ng = 1 }

x = 3.0
pitch = 4.0
rows = [
  { y = 3.0, shift = 0.45, units = ["D", "B", "A", "D"] },
  { y = 9.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

# source, drain, gate
[nets]
A = ["TAIL", "OUTN", "INP"]
B = ["TAIL", "OUTP", "INN"]
D = ["VSS", "VSS", "VSS"]

[route]
offsets = [-0.9, 0.9, 0.0]
stub = 0.2
track_width = 0.3
span = [1.0, 17.5]

[route.tracks]
OUTP = 5.2
OUTN = 5.65
INP = 6.1
INN = 6.55
TAIL = 7.0
VSS = 7.45

[ring]
outer = [-0.5, 0.0, 19.0, 12.5]
width = 1.0
gap = 0.0
gap_at = 6.0

[expect]
fail = []
