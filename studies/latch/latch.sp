* Latch study: resolve, hold and read back

* Load the corner
.lib ${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice ${process}
.temp ${temperature}

* Lower gmin below the currents of the held nodes.
* The default of 1 pS sets nodes that carry sub-femtoamp currents.
.options gmin=1e-16

* Gates, written by run.py from the cell descriptions
${subcircuits}

* Resolve 10 ms, ramp to the hold supply, hold 20 ms, ramp back, read 10 ms
vdd VDD 0 pwl(0 0.25 10m 0.25 10.5m ${hold} 30.5m ${hold} 31m 0.25)
vss VSS 0 0

* Driver from S to SB, keeper from SB back to S with the write line low
xdriver S SB VDD VSS st_not
xkeeper SB S VSS VDD VDD VSS keeper

* Disabled write driver on S, if any
${writer}

* Start 0.02 V apart
.ic v(s)=${start_s} v(sb)=${start_sb}

.control
tran 10u 41m
set wr_vecnames
set wr_singlescale
wrdata latch.txt v(vdd) v(s) v(sb)
.endc

.end
