* nand2 bench: st_nand2 driven and loaded by st_not and st_nand2
*
* Input A comes from its edge source through an st_not and then an st_nand2,
* and input B through an st_nand2 and then an st_not, so that each kind of
* gate drives one input of the cell under test. The driving and loading
* st_nand2 have their other input tied high by an st_not from the ground
* rail. The output drives an st_not and an st_nand2. The inputs AB step
* through 00 01 00 10 00 11 01 10 01 11 10 11 00, which holds each of the
* four states and takes each of the 12 transitions between them once. Each
* state holds 15 ms, which leaves a margin over the slowest corner, sf at
* 0 C, that doc/benches.rst gives. The post script samples every gate output
* at the end of each hold (15, 30, ... 195 ms) and again 1 ms earlier.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vedge_a edge_a 0 pwl(0 0 45m 0 45.075m {vdd} 60m {vdd} 60.075m 0 75m 0 75.075m {vdd} 90m {vdd} 90.075m 0
+ 105m 0 105.075m {vdd} 120m {vdd} 120.075m 0 135m 0 135.075m {vdd} 180m {vdd} 180.075m 0)
vedge_b edge_b 0 pwl(0 0 15m 0 15.075m {vdd} 30m {vdd} 30.075m 0 75m 0 75.075m {vdd} 105m {vdd} 105.075m 0
+ 120m 0 120.075m {vdd} 150m {vdd} 150.075m 0 165m 0 165.075m {vdd} 180m {vdd} 180.075m 0)

* Tie-high
xtie VSS high VDD VSS st_not

* Driver chains
xdrive_a1 edge_a a1 VDD VSS st_not
xdrive_a2 a1 high a VDD VSS st_nand2
xdrive_b1 high edge_b b1 VDD VSS st_nand2
xdrive_b2 b1 b VDD VSS st_not

* Cell under test and loads
xdut a b y VDD VSS st_nand2
xload1 y z1 VDD VSS st_not
xload2 y high z2 VDD VSS st_nand2

* Run 0.1 ms past the last sample. The post script reads a time such as
* 40.65m as 27.1 x 1e-3, which can land just past a run that ends there.
.control
tran 20u 195.1m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(high) v(a1) v(a) v(b1) v(b) v(y) v(z1) v(z2)
.endc
.end
