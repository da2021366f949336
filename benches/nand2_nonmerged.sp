* nand2_nonmerged bench: st_nand2_nonmerged driven and loaded by its own kind
*
* The nand2 bench with every gate in the non-merged style. Input A comes from
* its edge source through an st_not_nonmerged and then an st_nand2_nonmerged,
* and input B through an st_nand2_nonmerged and then an st_not_nonmerged. The
* driving and loading st_nand2_nonmerged have their other input tied high by
* an st_not_nonmerged from the ground rail. The output drives one gate of each
* kind. The inputs AB step through 00 01 00 10 00 11 01 10 01 11 10 11 00,
* each state held 10 ms, and the post script samples every gate output at
* the end of each hold (10, 20, ... 130 ms) and again 1 ms earlier.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vedge_a edge_a 0 pwl(0 0 30m 0 30.05m {vdd} 40m {vdd} 40.05m 0 50m 0 50.05m {vdd} 60m {vdd} 60.05m 0
+ 70m 0 70.05m {vdd} 80m {vdd} 80.05m 0 90m 0 90.05m {vdd} 120m {vdd} 120.05m 0)
vedge_b edge_b 0 pwl(0 0 10m 0 10.05m {vdd} 20m {vdd} 20.05m 0 50m 0 50.05m {vdd} 70m {vdd} 70.05m 0
+ 80m 0 80.05m {vdd} 100m {vdd} 100.05m 0 110m 0 110.05m {vdd} 120m {vdd} 120.05m 0)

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
* 27.1m as 27.1 x 1e-3, which can land just past a run that ends there.
.control
tran 20u 130.1m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(high) v(a1) v(a) v(b1) v(b) v(y) v(z1) v(z2)
.endc
.end
