# Net n, which Magic left whole: the collector of an npn13G2 on a Metal1 strap 2 um wide with the lower ends of
# two rppd, 16 um and 34 um along. The upper ends of both rppd join VCC, and B and E lead off to the left.
cell = "whole"

# layer, datatype, left, bottom, right, top in um; pins on datatype 2 over their drawn shapes
[cells]
npn13G2 = [[33, 0, 0.5, 5.5, 1.5, 6.5],
           [8, 0, 0.0, 0.0, 2.0, 2.0], [8, 2, 0.0, 0.0, 2.0, 2.0],
           [8, 0, 0.0, 10.0, 2.0, 12.0], [8, 2, 0.0, 10.0, 2.0, 12.0],
           [10, 0, 0.0, 5.0, 2.0, 7.0], [10, 2, 0.0, 5.0, 2.0, 7.0]]
rppd = [[128, 0, 0.0, 0.0, 2.0, 2.0],
        [8, 0, 0.0, -2.0, 2.0, 0.0], [8, 2, 0.0, -2.0, 2.0, 0.0],
        [8, 0, 0.0, 2.0, 2.0, 4.0], [8, 2, 0.0, 2.0, 2.0, 4.0]]

[[place]]
cell = "npn13G2"
at = [0.0, 0.0]

[[place]]
cell = "rppd"
at = [18.0, 12.0]

[[place]]
cell = "rppd"
at = [38.0, 12.0]

[[rect]]
layer = 8
box = [0.0, 10.0, 40.0, 12.0]

[[rect]]
layer = 8
box = [18.0, 14.0, 40.0, 16.0]

[[rect]]
layer = 8
box = [-10.0, 0.0, 2.0, 2.0]

[[rect]]
layer = 10
box = [-10.0, 5.0, 2.0, 7.0]

[[label]]
text = "VCC"
layer = 8
at = [39.0, 15.0]

[[label]]
text = "B"
layer = 8
at = [-9.0, 1.0]

[[label]]
text = "E"
layer = 10
at = [-9.0, 6.0]

[expect]
# strap between the collector's pin and the near rppd's pin, and between the two rppd pins
near_um = 16.0
apart_um = 18.0
