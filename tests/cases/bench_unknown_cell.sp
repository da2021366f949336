* bench whose cell under test is a cell that the configuration table does not know
vdd VDD 0 {vdd}
vss VSS 0 0
xdrive in a VDD VSS st_not
xdut a y VDD VSS st_nor
.end
