* clocked bench: write_driver and keeper enabled, and disabled against an st_not
*
* The edge source drives one st_not, which feeds an st_not in front of the
* data input A of each clocked gate. Two st_not from the ground rail give the
* write lines a high and a low level. One enabled write_driver (W high) and
* one enabled keeper (W low) each drive two st_not loads. Two disabled copies
* of each gate have their output held at 1 and at 0 by an st_not and drive one
* st_not load. The data holds low for 3 ms, rises, holds high for 15 ms, falls
* and holds low for 15 ms, so that each disabled copy meets each data value
* for at least 10 ms after the data drivers have settled (doc/benches.rst).
* The post script samples every gate output at the end of each hold (3, 18.05
* and 33.1 ms) and again 1 ms earlier.

* Supplies and edge stimulus
vdd VDD 0 {vdd}
vss VSS 0 0
vedge edge 0 pwl(0 0 3m 0 3.05m {vdd} 18.05m {vdd} 18.1m 0)

* Data and write line levels
xdata edge data VDD VSS st_not
xhigh VSS high VDD VSS st_not
xlow high low VDD VSS st_not

* Enabled write driver, W high and WB low
xdriver_drive data driver_a VDD VSS st_not
xdriver driver_a driver_y high low VDD VSS write_driver
xdriver_load1 driver_y driver_z1 VDD VSS st_not
xdriver_load2 driver_y driver_z2 VDD VSS st_not

* Enabled keeper, W low and WB high
xkeeper_drive data keeper_a VDD VSS st_not
xkeeper keeper_a keeper_y low high VDD VSS keeper
xkeeper_load1 keeper_y keeper_z1 VDD VSS st_not
xkeeper_load2 keeper_y keeper_z2 VDD VSS st_not

* Disabled write driver, output held at 1
xdriver_off1_drive data driver_off1_a VDD VSS st_not
xdriver_off1 driver_off1_a driver_off1_y low high VDD VSS write_driver
xdriver_off1_hold low driver_off1_y VDD VSS st_not
xdriver_off1_load driver_off1_y driver_off1_z VDD VSS st_not

* Disabled write driver, output held at 0
xdriver_off0_drive data driver_off0_a VDD VSS st_not
xdriver_off0 driver_off0_a driver_off0_y low high VDD VSS write_driver
xdriver_off0_hold high driver_off0_y VDD VSS st_not
xdriver_off0_load driver_off0_y driver_off0_z VDD VSS st_not

* Disabled keeper, output held at 1
xkeeper_off1_drive data keeper_off1_a VDD VSS st_not
xkeeper_off1 keeper_off1_a keeper_off1_y high low VDD VSS keeper
xkeeper_off1_hold low keeper_off1_y VDD VSS st_not
xkeeper_off1_load keeper_off1_y keeper_off1_z VDD VSS st_not

* Disabled keeper, output held at 0
xkeeper_off0_drive data keeper_off0_a VDD VSS st_not
xkeeper_off0 keeper_off0_a keeper_off0_y high low VDD VSS keeper
xkeeper_off0_hold high keeper_off0_y VDD VSS st_not
xkeeper_off0_load keeper_off0_y keeper_off0_z VDD VSS st_not

* Run 0.1 ms past the last sample. The post script reads a time such as
* 27.1m as 27.1 x 1e-3, which can land just past a run that ends there.
.control
tran 10u 33.2m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(data) v(high) v(low)
+ v(driver_a) v(driver_y) v(driver_z1) v(driver_z2) v(keeper_a) v(keeper_y) v(keeper_z1) v(keeper_z2)
+ v(driver_off1_a) v(driver_off1_y) v(driver_off1_z) v(driver_off0_a) v(driver_off0_y) v(driver_off0_z)
+ v(keeper_off1_a) v(keeper_off1_y) v(keeper_off1_z) v(keeper_off0_a) v(keeper_off0_y) v(keeper_off0_z)
.endc
.end
