* pair bench: two st_not in a loop, resolved and then held at 150 mV
*
* The loop starts 0.02 V apart near the high rail, where the kit's fs corner
* has a third stable state. It must resolve within 10 ms at the corner's
* supply, keep its value through 20 ms at 150 mV, and still hold it 10 ms
* after the supply returns. The post script samples both nodes at 10 ms and
* at 41 ms, and fails the hold unless both nodes lie inside the band of the
* 150 mV supply at 30.4 ms, the end of the hold, because a pair that
* collapses there still reads back its old value in a deterministic run.
* Every corner of the specification runs at 0.25 V, which the start
* voltages assume.

* Supplies
vdd VDD 0 pwl(0 {vdd} 10m {vdd} 10.5m 0.15 30.5m 0.15 31m {vdd})
vss VSS 0 0

* Cross-coupled pair
xleft s sb VDD VSS st_not
xright sb s VDD VSS st_not
.ic v(s)=0.21 v(sb)=0.19

.control
tran 10u 41m
set wr_vecnames
set wr_singlescale
wrdata levels.txt v(VDD) v(s) v(sb)
.endc
.end
