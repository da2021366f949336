* bench without any instance of a cell
vdd VDD 0 {vdd}
vss VSS 0 0
.end
