* nand2_nonmerged bench: st_nand2_nonmerged driven and loaded by its own kind
*
* The nand2 bench with every gate in the non-merged style. Input A comes from
* its edge source through an st_not_nonmerged and then an st_nand2_nonmerged,
* and input B through an st_nand2_nonmerged and then an st_not_nonmerged. The
* driving and loading st_nand2_nonmerged have their other input tied high by
* an st_not_nonmerged from the ground rail. The output drives one gate of each
* kind. The inputs AB step through 00 01 00 10 00 11 01 10 01 11 10 11 00,
* each state held 15 ms, and the post script samples every gate output at
* the end of each hold (15, 30, ... 195 ms) and again 1 ms earlier.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vedge_a edge_a 0 pwl(0 0 45m 0 45.075m {vdd} 60m {vdd} 60.075m 0 75m 0 75.075m {vdd} 90m {vdd} 90.075m 0
+ 105m 0 105.075m {vdd} 120m {vdd} 120.075m 0 135m 0 135.075m {vdd} 180m {vdd} 180.075m 0)
vedge_b edge_b 0 pwl(0 0 15m 0 15.075m {vdd} 30m {vdd} 30.075m 0 75m 0 75.075m {vdd} 105m {vdd} 105.075m 0
+ 120m 0 120.075m {vdd} 150m {vdd} 150.075m 0 165m 0 165.075m {vdd} 180m {vdd} 180.075m 0)

* Tie-high
xtie VSS high VDD VSS st_not_nonmerged

* Driver chains
xdrive_a1 edge_a a1 VDD VSS st_not_nonmerged
xdrive_a2 a1 high a VDD VSS st_nand2_nonmerged
xdrive_b1 high edge_b b1 VDD VSS st_nand2_nonmerged
xdrive_b2 b1 b VDD VSS st_not_nonmerged

* Cell under test and loads
xdut a b y VDD VSS st_nand2_nonmerged
xload1 y z1 VDD VSS st_not_nonmerged
xload2 y high z2 VDD VSS st_nand2_nonmerged

* Run 0.1 ms past the last sample. The post script reads a time such as
* 40.65m as 27.1 x 1e-3, which can land just past a run that ends there.
.control
tran 20u 195.1m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(high) v(a1) v(a) v(b1) v(b) v(y) v(z1) v(z2)
.endc
.end
