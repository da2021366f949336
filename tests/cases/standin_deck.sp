* standin deck of the tests
vdd VDD 0 {vdd}
xdut a y VDD VSS standin_cell
.control
op
wrdata levels.txt v(y)
.endc
.end
