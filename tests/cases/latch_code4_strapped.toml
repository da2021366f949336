# Latch counts of trim code 4 before the settling solver, at which the strapped solver failed a write of 1 at sf, 50 C

[unit]
nfet_width_nm = 420
pfet_width_nm = 420
length_nm = 350

[st_not]
N0 = {parallel = 4, series = 1, spare = 12}
N1 = {parallel = 4, series = 1, spare = 12}
N2 = {parallel = 1, series = 1, spare = 1}
P0 = {parallel = 1, series = 8, spare = 1, bypassed = 0}
P1 = {parallel = 1, series = 8, spare = 1, bypassed = 0}
P2 = {parallel = 1, series = 4, spare = 1}

[keeper]
N0 = {parallel = 4, series = 1, spare = 12}
N1 = {parallel = 4, series = 1, spare = 12}
N2 = {parallel = 1, series = 1, spare = 1}
P0 = {parallel = 1, series = 6, spare = 1, bypassed = 0}
P1 = {parallel = 1, series = 8, spare = 1, bypassed = 0}
P2 = {parallel = 1, series = 4, spare = 1}
NC = {parallel = 4, series = 1, spare = 12}
PC1 = {parallel = 1, series = 1, spare = 1}
PC2 = {parallel = 1, series = 1, spare = 1}
PS = {parallel = 1, series = 8, spare = 1}

[write_driver]
N0 = {parallel = 4, series = 1, spare = 12}
N1 = {parallel = 4, series = 1, spare = 12}
N2 = {parallel = 1, series = 1, spare = 1}
P0 = {parallel = 1, series = 6, spare = 1, bypassed = 0}
P1 = {parallel = 1, series = 8, spare = 1, bypassed = 0}
P2 = {parallel = 1, series = 4, spare = 1}
NC1 = {parallel = 4, series = 1, spare = 12}
NC2 = {parallel = 4, series = 1, spare = 12}
NS = {parallel = 1, series = 1, spare = 1}
PC1 = {parallel = 1, series = 1, spare = 1}
PC2 = {parallel = 1, series = 1, spare = 1}
PS = {parallel = 1, series = 1, spare = 1}
