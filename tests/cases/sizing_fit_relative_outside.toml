# Test case: i_zero 1.1e-4 of the larger value away from the base, outside the relative tolerance of 1e-4
[unit]
length_nm = 350

[[corner]]
name = "tt_25"
temp = 25
vdd = 0.25
nfet = {i_zero = 1.00011e-09, vth = 0.402933, eta = 0.0001, lambda = 0.170701}
pfet = {i_zero = 1.10789e-09, i_junction = 0.0, m_junction = 1.0}
