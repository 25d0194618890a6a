* pump core stand-in: two MIMs and two wire capacitors on vneg1, one on vbb
.subckt pump_core vdda gnd pump_clk vneg1 vbb
X1 vneg1 gnd sky130_fd_pr__cap_mim_m3_1 l=15.75 w=15.75
X2 gnd vneg1 sky130_fd_pr__cap_mim_m3_1 l=7.875 w=15.75
X3 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 vneg1 gnd
Cw1 gnd vneg1 100f
Cw2 vbb vneg1 0.5p
Cw3 vbb gnd 2.5e-15
.ends
.subckt other vneg1 gnd
X1 vneg1 gnd sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
