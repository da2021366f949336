* Latch study: one write or hold run of the bitcell's latch

* Load the corner, with per-device mismatch in the kit's _mm sections
.lib ${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice ${section}
.temp ${temperature}
${seed}

* Lower gmin below the currents of the held nodes.
* The default of 1 pS sets nodes that carry sub-femtoamp currents.
.options gmin=1e-16

* Gates, written by run.py from the cell descriptions
${subcircuits}

* Supply
vdd VDD 0 ${supply}
vss VSS 0 0

* Drive SB from S
xdriver S SB VDD VSS st_not

* Keep S from SB while W is low
xkeeper SB S ${keeper_w} ${keeper_wb} VDD VSS keeper

* Write S from the data line while W is high
xwrite ${data} S ${writer_w} ${writer_wb} VDD VSS write_driver

* Start from the state that the run is given
.ic v(s)=${start_s} v(sb)=${start_sb}

.control
tran 10u ${stop}
set wr_vecnames
set wr_singlescale
wrdata latch.txt v(vdd) v(s) v(sb)
.endc

.end
