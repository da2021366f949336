* spare_cell, a made-up extracted netlist for the shared junction test
.subckt spare_cell A VDD VSS
X0 XN VSS XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=3.6267 ps=43.31 w=0.42 l=0.35
X1 XN VSS XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X2 XN VSS XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X3 XN VSS XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X4 XN A VSS VDD sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.0588 ps=0.7 w=0.42 l=0.35
C0 A VSS 0.12f
C1 XN VSS 0.87f
C2 XN A 0.05f
.ends spare_cell
