* ------------------------------------------------------------------------------
*  pump_stage1.spice   first hybrid pump stage, VNEG1 near -VDD
* ------------------------------------------------------------------------------

.subckt pump_stage1 vdda gnd p pb vneg1

* ------------------------------------------------------------------------------
*  Flying capacitors
* ------------------------------------------------------------------------------
xcap_a      a     p     sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2   $ 600 fF, 1 uA at -0.8 vdda at ss_cold
xcap_b      b     pb    sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2   $ 600 fF, 1 uA at -0.8 vdda at ss_cold

* ------------------------------------------------------------------------------
*  Input pair to ground
* ------------------------------------------------------------------------------
* The n-well sits at gnd. A node lifted above ground at start-up forward
* biases its drain into that well, which is harmless and clamps the node.
xinput_a    a     b     gnd   gnd   sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ settles within 10 mV in 30 ns at ss_cold, wider loads A and B
xinput_b    b     a     gnd   gnd   sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ settles within 10 mV in 30 ns at ss_cold, wider loads A and B

* ------------------------------------------------------------------------------
*  Transfer pair to VNEG1
* ------------------------------------------------------------------------------
xtransfer_a a     b     vneg1 pw1   sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
+ ad=0.20 as=0.20 pd=1.98 ps=1.98                                  $ settles within 10 mV in 6 ns at ss_cold, wider loads A and B
xtransfer_b b     a     vneg1 pw1   sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
+ ad=0.20 as=0.20 pd=1.98 ps=1.98                                  $ settles within 10 mV in 6 ns at ss_cold, wider loads A and B

* ------------------------------------------------------------------------------
*  Body select, PW1 = min(A, B)
* ------------------------------------------------------------------------------
xselect_a   a     b     pw1   pw1   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, carries only well charge
xselect_b   b     a     pw1   pw1   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, carries only well charge

* ------------------------------------------------------------------------------
*  VNEG1 reservoir
* ------------------------------------------------------------------------------
* Four equal units, because one 2 pF MIM is beyond the 30 um generator limit.
xreservoir_1 vneg1 gnd  sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75 $ quarter of 2 pF, 35 mV ripple at 2 uA
xreservoir_2 vneg1 gnd  sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75 $ quarter of 2 pF, 35 mV ripple at 2 uA
xreservoir_3 vneg1 gnd  sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75 $ quarter of 2 pF, 35 mV ripple at 2 uA
xreservoir_4 vneg1 gnd  sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75 $ quarter of 2 pF, 35 mV ripple at 2 uA

.ends pump_stage1
