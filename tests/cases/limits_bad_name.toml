# Limits file whose row names a cell variable without a process
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_25"
process = "tt"
vdd = 0.25
temp = 25

[[spec]]
name = "not_low_tt"
figure = "not_tt.low_max"
max = 0.25
corners = ["tt_25"]
reason = "each process is signed off with the trim code that the calibration picks for it"
cell = "$st_not_typical"
