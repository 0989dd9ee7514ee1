# a sizing configuration cut short mid-table
design = "cml_driver"
[output
swing_vppd = 0.8
