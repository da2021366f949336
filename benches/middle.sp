* middle bench: middle nodes of st_not at held inputs
*
* Two copies of the cell under test hold their input low and high. Each
* input comes from an st_not fed by an ideal rail, and each output drives
* an st_not. The post script compares the operating point of both middle
* nodes with the values that the sizing solver finds at the same input.

* Lower gmin below the currents that set a middle node.
* At sf the pull-up middle node settles where currents of about 0.1 fA
* balance, and the default gmin of 1 pS would set it instead.
.options gmin=1e-16

* Supplies and held inputs
vdd VDD 0 {vdd}
vss VSS 0 0
vhigh rail_high 0 {vdd}
vlow rail_low 0 0

* Input low: driver, cell under test, load
xdrive_low rail_high a_low VDD VSS st_not
xdut_low a_low y_low VDD VSS st_not
xload_low y_low z_low VDD VSS st_not

* Input high: driver, cell under test, load
xdrive_high rail_low a_high VDD VSS st_not
xdut_high a_high y_high VDD VSS st_not
xload_high y_high z_high VDD VSS st_not

.control
op
set wr_vecnames
set wr_singlescale
wrdata middle.txt v(VDD) v(a_low) v(y_low) v(xdut_low.XN) v(xdut_low.XP) v(a_high) v(y_high) v(xdut_high.XN) v(xdut_high.XP)
.endc
.end
