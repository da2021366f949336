# Limits of the stand-in's tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_0"
process = "ss"
vdd = 0.25
temp = 0
params = {band_low = 0.25, band_high = 0.75}

[[corner]]
name = "ss_50"
process = "ss"
vdd = 0.25
temp = 50
params = {band_low = 0.25, band_high = 0.75}
