* npn test netlist: one p-well pair and one substrate device
.subckt cell vdda gnd a b
xwell_a a b pw pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.3 pd=1.42 ps=1.42
xwell_b pw a b pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.5 as=0.2 pd=1.42 ps=1.42
xsubstrate a b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmos a b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cell
