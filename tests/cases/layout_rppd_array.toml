# rppd load array: A B over B A between dummies, in a closed guard ring
cell = "rppd_array"
pcell = "rppd"
params = { w = "2u", l = "4u" }

# column centres start at x and step by pitch; units are placed by their outline centre (um)
x = 4.0
pitch = 4.0
rows = [
  { y = 4.0, shift = 0.3, units = ["D", "B", "A", "D"] },
  { y = 12.0, shift = 0.0, units = ["D", "A", "B", "D"] },
]

# nets of each unit's terminals: lower end and upper end
[nets]
A = ["OUTP", "VCC"]
B = ["OUTN", "VCC"]
D = ["VSS", "VSS"]

# Each terminal climbs to a Metal4 stub, offset in x from its pin centre by its offset and its
# row's shift, which runs to its net's Metal5 track.
[route]
offsets = [-0.5, 0.5]
stub = 0.2
track_width = 0.4
span = [1.5, 18.5]

[route.tracks]
OUTP = 7.2
OUTN = 7.8
VCC = 8.4
VSS = 9.0

# Activ under pSD, outer edges, 1 um wide
[ring]
outer = [0.0, 0.0, 20.0, 16.0]
width = 1.0
gap = 0.0
gap_at = 8.0

[expect]
fail = []
