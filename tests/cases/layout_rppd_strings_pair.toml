# two strings of two units each, A from OUTP to VCC and B from VCC to OUTN, on a common centroid
cell = "rppd_strings"
pcell = "rppd"
params = { w = "2u", l = "4u" }
unlabelled = ["LA", "LB"]

x = 4.0
pitch = 4.0
rows = [
  { y = 4.0, shift = 0.3, units = ["D", "B1", "A1", "D"] },
  { y = 12.0, shift = -0.3, units = ["D", "A2", "B2", "D"] },
]

# OUTP sits on a lower end in the lower row and OUTN on an upper end in the upper row, with tracks
# as far from each, so that the two output routes are mirror images
[nets]
A1 = ["OUTP", "LA"]
A2 = ["LA", "VCC"]
B1 = ["VCC", "LB"]
B2 = ["LB", "OUTN"]
D = ["VSS", "VSS"]

[route]
offsets = [-0.5, 0.5]
stub = 0.2
track_width = 0.4
span = [1.5, 18.5]

[route.tracks]
OUTP = 7.0
LA = 7.6
LB = 8.2
OUTN = 9.0
VCC = 9.6
VSS = 10.2

[ring]
outer = [0.0, 0.0, 20.0, 16.0]
width = 1.0
gap = 0.0
gap_at = 8.0

[expect]
fail = []
