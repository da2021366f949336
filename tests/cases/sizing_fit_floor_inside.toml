# Test case: eta 9e-7 away from the base, inside the absolute floor of 1e-6 of the exponent parameters
[unit]
length_nm = 350

[[corner]]
name = "tt_25"
temp = 25
vdd = 0.25
nfet = {i_zero = 1.0e-09, vth = 0.402933, eta = 0.0001009, lambda = 0.170701}
pfet = {i_zero = 1.10789e-09, i_junction = 0.0, m_junction = 1.0}
