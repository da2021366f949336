* spread_cell, a made-up Magic netlist for the tests of wimcells.spread
.subckt spread_cell Y A VDD VSS
X0 XN VSS XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.3 ps=3.3 w=0.42 l=0.35
X1 Y A XN VDD sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0 ps=0 w=0.42 l=0.35
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=2.1 as=0.25 ps=2.6 w=0.84 l=0.35
C0 A VSS 0.12f
C1 Y XN 3.4131e-15
C2 A Y 0
.ends spread_cell
