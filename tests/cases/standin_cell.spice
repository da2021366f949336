* standin_cell, a made-up extracted netlist for the stand-in's tests
.subckt standin_cell A Y VDD VSS
X0 xn VSS xn VDD sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=3.6267 ps=43.31 w=0.42 l=0.35
X1 xn VSS xn VDD sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.35
X2 xn VSS xn VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X3 Y A xn VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0.7 as=0 ps=0.5 w=0.42 l=0.35
X4 xp A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=1e-09 ps=0 w=0.42 l=0.35
C0 xn VSS 0.1f
.ends
