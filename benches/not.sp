* not bench: st_not driven and loaded by st_not
*
* The edge source drives two st_not stages, which drive the cell under
* test, and two st_not load its output. The input holds low, rises, holds
* high, falls and holds low. The post script samples every gate output at
* the end of each hold (3, 6.05 and 9.1 ms), which the slowest
* corner needs to settle.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vin in 0 pwl(0 0 3m 0 3.05m {vdd} 6.05m {vdd} 6.1m 0)

* Driver chain, cell under test and loads
xdrive1 in n1 VDD VSS st_not
xdrive2 n1 a VDD VSS st_not
xdut a y VDD VSS st_not
xload1 y z1 VDD VSS st_not
xload2 y z2 VDD VSS st_not

.control
tran 2u 9.1m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(n1) v(a) v(y) v(z1) v(z2)
.endc
.end
