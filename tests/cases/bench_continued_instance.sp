* bench with an instance line that goes on over a continuation line
vdd VDD 0 {vdd}
vss VSS 0 0
xdut a y VDD
+ VSS st_not
.end
