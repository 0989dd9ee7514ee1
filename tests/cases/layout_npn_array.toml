# npn13G2 pair: A B over B A between dummies, in a closed guard ring
cell = "npn_array"
pcell = "npn13G2"
params = { Nx = 1 }

x = 5.0
pitch = 8.0
rows = [
  { y = 5.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 15.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

# base, collector, emitter
[nets]
A = ["INP", "OUTN", "TAIL"]
B = ["INN", "OUTP", "TAIL"]
D = ["VSS", "VSS", "VSS"]

[route]
offsets = [-0.6, 0.6, 0.0]
stub = 0.2
track_width = 0.3
span = [1.0, 34.0]

[route.tracks]
OUTP = 8.9
OUTN = 9.35
INP = 9.8
INN = 10.25
TAIL = 10.7
VSS = 11.15

[ring]
outer = [-0.5, -0.5, 35.5, 21.0]
width = 1.0
gap = 0.0
gap_at = 10.0

[expect]
fail = []
