* substrate n+, a p-well NMOS, a PMOS on its own n-well, a thick NMOS
.subckt cell vdd gnd in out nwell pwell
XMP pout in vdd nwell sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN out in low gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMW sunk in deep pwell sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMH thick in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
