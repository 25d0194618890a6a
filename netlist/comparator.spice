* ------------------------------------------------------------------------------
*  comparator.spice   PMOS-input StrongARM with NOR latch
* ------------------------------------------------------------------------------

.subckt comparator vdda gnd strobe coarse tap below

* ------------------------------------------------------------------------------
*  Strobe inverter
* ------------------------------------------------------------------------------
xclock_p    strobe_b strobe vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ restores the reset gates within 2 ns
xclock_n    strobe_b strobe gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum

* ------------------------------------------------------------------------------
*  Tail and input pair
* ------------------------------------------------------------------------------
xtail       tail  strobe_b vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ narrow, limits the pair current at ff_hot
xinput_t1   side_t tap   tail  vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ 8 um2 a side, 3.1 mV offset sigma at tt
xinput_t2   side_t tap   tail  vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ 8 um2 a side, 3.1 mV offset sigma at tt
xinput_r1   side_r ref   tail  vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ matches the tap side
xinput_r2   side_r ref   tail  vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ matches the tap side

* Each input also holds a PMOS channel of half its area while strobe is low,
* which strobe_b removes as the tail rises. Its charge cancels about half of
* the kick that the input pair's channel puts on the tap and its replica.
xcancel_t   strobe_b tap  strobe_b vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ half the input area
xcancel_r   strobe_b ref  strobe_b vdda  sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ half the input area

* ------------------------------------------------------------------------------
*  Regenerative pairs
* ------------------------------------------------------------------------------
xcross_pt   out_t out_r side_t vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ short for speed, wide for matching
xcross_pr   out_r out_t side_r vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                  $ short for speed, wide for matching
xcross_nt   out_t out_r gnd   gnd   sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ a 2 x 0.5 um pair gave no lower offset
xcross_nr   out_r out_t gnd   gnd   sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ a 2 x 0.5 um pair gave no lower offset

* ------------------------------------------------------------------------------
*  Reset while strobe is low
* ------------------------------------------------------------------------------
* The side resets are held until the end of the clear pulse, when the tail is
* on. As the tail rises, the input channels draw part of their charge through
* the drains, which pulled floating side nodes to -0.5 V.
xreset_ot   out_t strobe_b gnd gnd  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, resets within the 900 ns low
xreset_or   out_r strobe_b gnd gnd  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, resets within the 900 ns low
xreset_st   side_t reset_s gnd gnd  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ holds the side as the tail rises
xreset_sr   side_r reset_s gnd gnd  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ holds the side as the tail rises

* ------------------------------------------------------------------------------
*  Decision detect
* ------------------------------------------------------------------------------
* set = out_t high and out_r low, clear the mirror image. Outputs stuck at the
* metastable level raise neither, and both outputs carry the same gate load.
xsense_tp   sense_t out_t vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light output load
xsense_tn   sense_t out_t gnd  gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light output load
xsense_rp   sense_r out_r vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light output load
xsense_rn   sense_r out_r gnd  gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light output load

xset_p1     set_p  sense_t vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xset_p2     set    out_r  set_p vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xset_n1     set    sense_t gnd  gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xset_n2     set    out_r  gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum

xclear_p1   clear_p sense_r vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ mirror of the set gate
xclear_p2   clear  out_t  clear_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ mirror of the set gate
xclear_n1   clear  sense_r gnd  gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ mirror of the set gate
xclear_n2   clear  out_t  gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ mirror of the set gate

* ------------------------------------------------------------------------------
*  Clear pulse and side release at the strobe rising edge
* ------------------------------------------------------------------------------
* The latch is cleared as each decision starts, so a decision still pending
* when the controller samples reads below = 0. The long device of the delay
* sits on the supply side of a minimum switch, so that its channel charge
* does not pull strobe_d below ground when strobe_b falls.
xdelay_pl   delay_s strobe_b vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ long, sets a pulse of a few ns
xdelay_ps   strobe_d strobe_b delay_s vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, little charge on strobe_d
xdelay_n    strobe_d strobe_b gnd  gnd  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, little charge on strobe_d
xrelease_p  reset_s strobe_d vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xrelease_n  reset_s strobe_d gnd  gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, sharp release of the side resets
xpulse_p1   pulse_p strobe_b vdda vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ full pulse at ss_cold
xpulse_p2   pulse  strobe_d pulse_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ full pulse at ss_cold
xpulse_n1   pulse  strobe_b gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xpulse_n2   pulse  strobe_d gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum

* ------------------------------------------------------------------------------
*  NOR latch, below = 1 when tap < 0
* ------------------------------------------------------------------------------
* below = NOR(pulse, clear, hold), hold = NOR(set, below)
xlatch_bp1  below_p1 pulse vdda vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_bp2  below_p2 clear below_p1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_bp3  below  hold  below_p2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_bn1  below  pulse gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_bn2  below  clear gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_bn3  below  hold  gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_hp1  hold_p set   vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_hp2  hold   below hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_hn1  hold   set   gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum
xlatch_hn2  hold   below gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum

* Gate capacitance on hold and below keeps each below ground by at most a few
* tens of mV when a fast edge couples into it, whatever the load on below.
xload_hold  vdda   hold  vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ 3.5 fF, halves the dip of hold
xload_below vdda   below vdda  vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26                                  $ 3.5 fF, steadies below against edge coupling

* ------------------------------------------------------------------------------
*  Replica of the tap source
* ------------------------------------------------------------------------------
* The ground input sees a copy of the divider's network at the tap, so the
* kickback of the input pair is common mode. The kick lasts about 1 ns, while
* the tap's capacitor to VREF only grounds it through the 10 kohm reference
* source, so the replica has the same 10 kohm. With all 260 fF to gnd the
* trip sat 3.5 mV low at tt. xreplica_cu must follow C(VREF-TAP) of the
* divider.
xreplica_r  ref   gnd   gnd   sky130_fd_pr__res_xhigh_po_0p35 l=680   $ 5 Mohm, Thevenin resistance of the divider
xreplica_cu ref   ref_source sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7   $ 330 fF, as C(VREF-TAP)
xreplica_rs ref_source gnd gnd sky130_fd_pr__res_high_po_0p35 l=9.1    $ 10 kohm, as the reference source
xreplica_cl ref   gnd   sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5     $ 188 fF, C(TAP-VBB) and tap parasitics less this side's and the coarse one

* ------------------------------------------------------------------------------
*  Coarse threshold
* ------------------------------------------------------------------------------
* While coarse is high the replica input stands about 40 mV above gnd, so
* below reads 1 once VBB is below about -1.38 V. The controller raises coarse
* a clock before each strobe during pump-down only. At gnd the capacitor is
* part of the replica's load, which is why xreplica_cl is smaller by as much.
xcoarse     ref   coarse sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4     $ 26 fF, 4 % of the input node, times vdd

* ------------------------------------------------------------------------------
*  Wire estimates
* ------------------------------------------------------------------------------
cwire_sb    strobe_b gnd  2f                                       $ wire estimate
cwire_tail  tail   gnd   1f                                        $ wire estimate
cwire_st    side_t gnd   1f                                        $ wire estimate
cwire_sr    side_r gnd   1f                                        $ wire estimate
cwire_ot    out_t  gnd   1f                                        $ wire estimate
cwire_or    out_r  gnd   1f                                        $ wire estimate
cwire_sent  sense_t gnd  1f                                        $ wire estimate
cwire_senr  sense_r gnd  1f                                        $ wire estimate
cwire_set   set    gnd   1f                                        $ wire estimate
cwire_clear clear  gnd   1f                                        $ wire estimate
cwire_pulse pulse  gnd   1f                                        $ wire estimate
cwire_sd    strobe_d gnd 1f                                        $ wire estimate
cwire_rs    reset_s gnd  2f                                        $ wire estimate
cwire_hold  hold   gnd   1f                                        $ wire estimate
cwire_ref   ref    gnd   2f                                        $ wire estimate

.ends comparator
