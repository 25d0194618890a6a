* ------------------------------------------------------------------------------
*  clock_driver.spice   plate phases and nested stage-2 switch phases
* ------------------------------------------------------------------------------

.subckt clock_driver vdda gnd clk p pb ga gb

* ------------------------------------------------------------------------------
*  Input buffer
* ------------------------------------------------------------------------------
xin_n       clk_b      clk        gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light load on the logic buffer
xin_p       clk_b      clk        vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges
xbuf_n      clk_buf    clk_b      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, drives two gates
xbuf_p      clk_buf    clk_b      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges

* ------------------------------------------------------------------------------
*  Plate delay
* ------------------------------------------------------------------------------
* Every delay is a poly resistor into a MIM capacitor. The plate delay sets
* how far the plates lag clk_buf, which is the margin of the switch phases'
* off-edges. The on-edges are timed from the plates themselves (latch
* sections), because poly resistance, MIM capacitance and transistor speed
* vary independently and a delay counted from the clock does not track the
* plate driver.
xpd_drv_n   pd_drive   clk_buf    gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, sees only the resistor
xpd_drv_p   pd_drive   clk_buf    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges
xpd_res     pd_drive   pd_rc      gnd   sky130_fd_pr__res_xhigh_po_0p35 l=45.72   $ 340 kohm, plate delay, one snake of five rows
xpd_cap     pd_rc      gnd   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     $ 10 fF, plate delay
xpd_rcv_n   pd_slow    pd_rc      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, least crowbar on the slow ramp
xpd_rcv_p   pd_slow    pd_rc      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ equal to the NMOS, threshold near mid-rail
xpd_out_n   plate_in   pd_slow    gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, squares the edge
xpd_out_p   plate_in   pd_slow    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges

* ------------------------------------------------------------------------------
*  Complementary split
* ------------------------------------------------------------------------------
xsplit_n    p_in       plate_in   gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ same as the pass gate
xsplit_p    p_in       plate_in   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ same as the pass gate
xpass_n     plate_in   vdda       pb_in gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ matches the split inverter delay
xpass_p     plate_in   gnd        pb_in vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ matches the split inverter delay

* Weak cross-coupled pair aligns the two split outputs. It must stay far weaker
* than the pass gate: with L = 0.3 um a mismatch sample at ss_cold held p_in
* against the pass gate and froze both plates.
xalign_a_n  pb_in      p_in       gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ long, so the pass gate always wins
xalign_a_p  pb_in      p_in       vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ long, so the pass gate always wins
xalign_b_n  p_in       pb_in      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ long, so the pass gate always wins
xalign_b_p  p_in       pb_in      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ long, so the pass gate always wins

* ------------------------------------------------------------------------------
*  Plate drivers
* ------------------------------------------------------------------------------
* The sizes follow from the stage-1 output current measured with this driver.
* A narrower pre-driver PMOS lifts the crossing at ss_cold, lets both stage-1
* nodes sit high together and costs up to 40 % of that current.
xp_pre_n    p_pre      p_in       gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ fan-out of six into the final stage
xp_pre_p    p_pre      p_in       vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ sets the crossing, narrower lifts it
xp_fin_n    p          p_pre      gnd   gnd   sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ 0.9 pF plate, 10-90 % in 5 ns at ss_cold
xp_fin_p    p          p_pre      vdda  vdda  sky130_fd_pr__pfet_01v8 w=14 l=0.15
+ ad=4.06 as=4.06 pd=28.58 ps=28.58                                $ plates cross between 0.4 and 0.6 of vdda

xpb_pre_n   pb_pre     pb_in      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ fan-out of six into the final stage
xpb_pre_p   pb_pre     pb_in      vdda  vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ sets the crossing, narrower lifts it
xpb_fin_n   pb         pb_pre     gnd   gnd   sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ 0.9 pF plate, 10-90 % in 5 ns at ss_cold
xpb_fin_p   pb         pb_pre     vdda  vdda  sky130_fd_pr__pfet_01v8 w=14 l=0.15
+ ad=4.06 as=4.06 pd=28.58 ps=28.58                                $ plates cross between 0.4 and 0.6 of vdda

* ------------------------------------------------------------------------------
*  Non-overlap latch, phase A
* ------------------------------------------------------------------------------
xna_n1      phase_a_n  clk_buf    na_mid gnd  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ stacked pair, twice the width
xna_n2      na_mid     hold_b     gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ stacked pair, twice the width
xna_p1      phase_a_n  clk_buf    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ same edge as the stacked pair
xna_p2      phase_a_n  hold_b     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ same edge as the stacked pair
xga_n       ga         phase_a_n  gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ 10 fF shifter input in well under 1 ns
xga_p       ga         phase_a_n  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ 10 fF shifter input in well under 1 ns

* The hold delay is a copy of the plate delay, started by the plate edge
* itself. While p is high the NOR holds the drive low and the reset empties
* the RC node, so hold_a rises one plate delay after p has fallen with ga
* low, and every cycle starts from ground whatever state the latch held.
xda_drv_n   da_drive   ga         gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, sees only the resistor
xda_nor_n   da_drive   p          gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, holds the drive low while p is high
xda_drv_p   da_nor     ga         vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ series pair, drives only the 340 kohm resistor
xda_nor_p   da_drive   p          da_nor vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ in series, same width
xda_res     da_drive   da_rc      gnd   sky130_fd_pr__res_xhigh_po_0p35 l=45.72   $ 340 kohm, same snake as the plate delay
xda_cap     da_rc      gnd   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     $ 10 fF, same as the plate delay
xda_reset   da_rc      p          gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, empties the RC node within 1 ns
xda_rcv_n   da_slow    da_rc      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, least crowbar on the slow ramp
xda_rcv_p   da_slow    da_rc      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ equal to the NMOS, threshold near mid-rail
xda_out_n   hold_a     da_slow    gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, squares the edge
xda_out_p   hold_a     da_slow    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges

* ------------------------------------------------------------------------------
*  Non-overlap latch, phase B
* ------------------------------------------------------------------------------
xnb_n1      phase_b_n  clk_b      nb_mid gnd  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ stacked pair, twice the width
xnb_n2      nb_mid     hold_a     gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ stacked pair, twice the width
xnb_p1      phase_b_n  clk_b      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ same edge as the stacked pair
xnb_p2      phase_b_n  hold_a     vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ same edge as the stacked pair
xgb_n       gb         phase_b_n  gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ 10 fF shifter input in well under 1 ns
xgb_p       gb         phase_b_n  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ 10 fF shifter input in well under 1 ns

xdb_drv_n   db_drive   gb         gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, sees only the resistor
xdb_nor_n   db_drive   pb         gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, holds the drive low while pb is high
xdb_drv_p   db_nor     gb         vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ series pair, drives only the 340 kohm resistor
xdb_nor_p   db_drive   pb         db_nor vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ in series, same width
xdb_res     db_drive   db_rc      gnd   sky130_fd_pr__res_xhigh_po_0p35 l=45.72   $ 340 kohm, same snake as the plate delay
xdb_cap     db_rc      gnd   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     $ 10 fF, same as the plate delay
xdb_reset   db_rc      pb         gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, empties the RC node within 1 ns
xdb_rcv_n   db_slow    db_rc      gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, least crowbar on the slow ramp
xdb_rcv_p   db_slow    db_rc      vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ equal to the NMOS, threshold near mid-rail
xdb_out_n   hold_b     db_slow    gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, squares the edge
xdb_out_p   hold_b     db_slow    vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ twice the NMOS for even edges

.ends clock_driver
