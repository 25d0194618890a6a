* ------------------------------------------------------------------------------
*  pump_stage2.spice   second pump stage and its gate level shifters
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
*  Level shifter
* ------------------------------------------------------------------------------
* The pull-down gate (kick) is coupled from the input through a MIM and held
* by its own charge, so no device fights the pull-up. Every charge that the
* output takes from vdda lands in pw2, so the output carries minimum loads.
.subckt level_shifter vdda gnd in pw2 out clear partner_clear

* input buffers
* The clear coupler is driven one inverter ahead of the kick coupler, so
* clear falls before kick rises and the kick is never drained as it starts.
* Only the falling input edge counts against the nesting of the switch
* gates, so the chain is skewed towards it.
xbuffer1_n  input_bar    in           gnd   gnd   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58                                  $ a few fF of load on ga
xbuffer1_p  input_bar    in           vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58                                  $ skewed for the falling input
xbuffer2_n  clear_drive  input_bar    gnd   gnd   sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ skewed for the falling input
xbuffer2_p  clear_drive  input_bar    vdda  vdda  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ drives the clear coupler and the next stage
xbuffer3_n  kick_drive   clear_drive  gnd   gnd   sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=9.16 ps=9.16                                  $ drawn as two 2 um devices
xbuffer3_p  kick_drive   clear_drive  vdda  vdda  sky130_fd_pr__pfet_01v8 w=12 l=0.15
+ ad=3.48 as=3.48 pd=25.74 ps=25.74                                $ drawn as three 4 um devices, skewed for the kick

* pull-up under cascode
* The cascode gate rests at gnd, so the pull-up node never falls below about
* 0.4 V and the 1.8 V device sees little more than vdda. The gate is kicked
* about 0.5 V below gnd while the output rises, which lets the pull-up work
* at power-up with pw2 and vneg1 still at 0 V.
xpullup     pullup_mid   kick_drive   vdda  vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.49 as=0.49 pd=3.94 ps=3.94                                  $ keeps the cascode source near vdda
xcascode    out          cascode_gate pullup_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
+ ad=0.37 as=0.37 pd=3.1 ps=3.1                                    $ rise within 2 ns at ss_cold, small drain load
xcascode_kick cascode_gate kick_drive sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ 9.5 fF, smallest drawn, kick of about 0.45 vdda
xcascode_hold cascode_gate gnd        sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ 9.5 fF, as the kick cap, kick within 0.6 V of gnd
xcascode_rest cascode_gate kick_drive gnd pw2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, restores the gate to gnd

* coupled pull-down
* The thick NMOS sits barely above threshold on a 1 V kick at ss_cold, so
* its current rises steeply with the kick. The kick coupler is sized for
* 0.95 vdda against the gate and wire load.
xpulldown   out          kick         pw2   pw2   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=0.58 as=1.16 pd=4.58 ps=9.16                                  $ two fingers on one drain, fall within 2 ns at ss_cold as drawn
xkick_cap   kick         kick_drive   sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 200 fF, kick of 0.95 vdda

* kick restore while the input is high
* Clear is restored by the partner shifter's clear, which is high while this
* input is low. A restore keyed to this shifter's own kick locked up at
* start-up, when pw2 fell faster than the kick followed it. Kick and clear
* have no DC path but these restores to pw2, so after a long stop of the
* clock both rest at pw2 whatever the input, and the first edges then swing
* them apart by twice their coupled swing. Both restores are therefore thick,
* and their gate drive is only the clear swing (about 0.95 V at ss_cold), on
* which their current rises steeply.
xkick_rest  kick         clear        pw2   pw2   sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5
+ ad=0.37 as=0.37 pd=3.1 ps=3.1                                    $ kick within 50 mV of pw2 10 ns into the phase at ss_cold
xclear_cap  clear        clear_drive  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=6   $ 43 fF, clear swings about 0.85 vdda
xclear_rest clear        partner_clear pw2  pw2   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, restore only

.ends level_shifter

* ------------------------------------------------------------------------------
*  Stage 2
* ------------------------------------------------------------------------------
.subckt pump_stage2 vdda gnd p pb ga gb vneg1 vbb

* flying capacitors
xcap_c      c            p            sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 300 fF, capacity budget
xcap_d      d            pb           sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 300 fF, capacity budget

* input switches from vneg1
xinput_c    vneg1        ga_hv        c     pw2   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, 2VDD of gate drive
xinput_d    vneg1        gb_hv        d     pw2   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, 2VDD of gate drive

* transfer switches to vbb
xtransfer_c vbb          gb_hv        c     pw2   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, 2VDD of gate drive
xtransfer_d vbb          ga_hv        d     pw2   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, 2VDD of gate drive

* well pump
* The well is pumped by its own small pair of flying nodes, not body selected
* from C and D. A body-selected well follows each node back up to vbb after
* its transfer, so it sat far above the next dip and stalled the start-up.
* The pair swings like C and D, so pw2 settles at their lowest level less the
* drop from the shifters' charge.
xwell_cap_a well_a       p            sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ 150 fF, pw2 within 0.1 V of open circuit
xwell_cap_b well_b       pb           sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ 150 fF, pw2 within 0.1 V of open circuit
xwell_in_a  vneg1        ga_hv        well_a pw2  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light load on the shifter
xwell_in_b  vneg1        gb_hv        well_b pw2  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, light load on the shifter
xwell_out_a pw2          well_b       well_a pw2  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, carries only shifter charge
xwell_out_b pw2          well_a       well_b pw2  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ minimum, carries only shifter charge

* pw2 reservoir
xreservoir  pw2          gnd          sky130_fd_pr__cap_mim_m3_1 w=12 l=12       $ 300 fF, shifter charge moves pw2 under 0.1 V

* gate level shifters
xshift_a    vdda gnd ga pw2 ga_hv clear_a clear_b level_shifter
xshift_b    vdda gnd gb pw2 gb_hv clear_b clear_a level_shifter

.ends pump_stage2
