# replica resistor: five rppd units in series from VCC to VCAS between dummies, in a closed guard ring
cell = "rppd_string"
pcell = "rppd"
params = { w = "2u", l = "4u" }
unlabelled = ["L1", "L2", "L3", "L4"]

x = 4.0
pitch = 4.0
rows = [
  { y = 5.0, shift = 0.0, units = ["D", "R1", "R2", "R3", "R4", "R5", "D"] },
]

# lower end and upper end; the links L1 to L4 carry no label
[nets]
R1 = ["VCC", "L1"]
R2 = ["L1", "L2"]
R3 = ["L2", "L3"]
R4 = ["L3", "L4"]
R5 = ["L4", "VCAS"]
D = ["VSS", "VSS"]

[route]
offsets = [-0.5, 0.5]
stub = 0.2
track_width = 0.4
span = [1.5, 30.5]

[route.tracks]
VCC = 9.0
L1 = 9.6
L2 = 10.2
L3 = 10.8
L4 = 11.4
VCAS = 12.0
VSS = 12.6

[ring]
outer = [0.0, 0.0, 32.0, 15.0]
width = 1.0
gap = 0.0
gap_at = 8.0

[expect]
fail = []
