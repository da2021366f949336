* bench whose instances carry parameters and name the cell in capitals
vdd VDD 0 {vdd}
vss VSS 0 0
Xst_not_drive in a VDD VSS ST_NOT
xdut a y VDD VSS st_nand2 vdd_level={vdd}
.control
xdut_probe not an instance inside the control block
.endc
.end
