# Garbled corners for the sizer: slow_hot names its HBT section under a misspelled key
[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.5
temp = 70
res = "wcs"
cap = "wcs"
hbt_corner = "wcs"
