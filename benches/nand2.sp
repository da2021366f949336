* nand2 bench: st_nand2 driven and loaded by st_not and st_nand2
*
* Input A comes from its edge source through an st_not and then an st_nand2,
* and input B through an st_nand2 and then an st_not, so that each kind of
* gate drives one input of the cell under test. The driving and loading
* st_nand2 have their other input tied high by an st_not from the ground
* rail. The output drives an st_not and an st_nand2. The inputs AB step
* through 00 01 00 10 00 11 01 10 01 11 10 11 00, which holds each of the
* four states and takes each of the 12 transitions between them once. Each
* state holds 10 ms, which leaves a margin over the slowest corner, sf at
* 0 C, that doc/benches.rst gives. The post script samples every gate output
* at the end of each hold (10, 20, ... 130 ms) and again 1 ms earlier.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vedge_a edge_a 0 pwl(0 0 30m 0 30.05m {vdd} 40m {vdd} 40.05m 0 50m 0 50.05m {vdd} 60m {vdd} 60.05m 0
+ 70m 0 70.05m {vdd} 80m {vdd} 80.05m 0 90m 0 90.05m {vdd} 120m {vdd} 120.05m 0)
vedge_b edge_b 0 pwl(0 0 10m 0 10.05m {vdd} 20m {vdd} 20.05m 0 50m 0 50.05m {vdd} 70m {vdd} 70.05m 0
+ 80m 0 80.05m {vdd} 100m {vdd} 100.05m 0 110m 0 110.05m {vdd} 120m {vdd} 120.05m 0)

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
* 27.1m as 27.1 x 1e-3, which can land just past a run that ends there.
.control
tran 20u 130.1m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(high) v(a1) v(a) v(b1) v(b) v(y) v(z1) v(z2)
.endc
.end
