burst_ctrl through the OpenROAD flow
====================================

The burst controller (rtl/burst_ctrl.sv) is placed and routed on
sky130_fd_sc_hd by the stock ORFS flow of the kit, on the sky130hd platform.
flow/run.sh runs the flow with flow/config.mk and flow/constraint.sdc on one
thread, checks the GDS with the kit's DRC deck and times the routed block at
a slow and a fast corner. The command bench flow of
signoff/kabnegbiaspump.toml runs the script (``make flow``) and prints
violations, setup_slack and hold_slack, which the rows route_violations,
setup_slack and hold_slack judge. The flow's work and results are written
to build/flow, which every run empties first.

1. Settings
-----------

The flow runs with the settings below. Every other variable keeps the
default of the flow or of the platform.

=======================  ===============================================
Setting                  Value
=======================  ===============================================
Platform                 sky130hd, sky130_fd_sc_hd
HDL front end            read_slang in Yosys
Clock                    clk, 100 ns (10 MHz), uncertainty 0.1 ns
Derate                   0.95 early, 1.05 late, on cells and nets
Slow corner              sky130_fd_sc_hd__ss_n40C_1v28
Fast corner              sky130_fd_sc_hd__ff_n40C_1v95
Floorplan                25 % core utilisation, square, 4 um margin
Placement density        0.45
Port buffers             sky130_fd_sc_hd__buf_2
Timing repair            after the clock tree, hold margin 0.1 ns
Threads                  1
=======================  ===============================================

The logic is supplied from 1.1 to 1.3 V, below every Liberty view of the
kit. The slow corner is the view at the lowest supply (ss, 1.28 V, -40 C),
and the fast corner the fastest view (ff, 1.95 V, -40 C). No view covers
1.1 V, so the setup slack at 1.28 V is the margin that the lower supply
must fit into.

The flow repairs both corners in one session (CORNERS = slow fast). Timing
repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1) and done in
flow/post_cts.tcl instead, which reads the SDC again once the tree is built,
because the port budgets count from the mean clock arrival at the registers.

2. Constraints
--------------

The ports are taken from the RTL, so only clk is named in the SDC. The
constraints of the present ports are listed below. Port budgets count from
the mean arrival of clk at the registers (at_mean_arrival of the sign-off
SDC helpers).

=========  =========  ==============================================
Port       Direction  Constraint
=========  =========  ==============================================
clk        input      clock, 100 ns
rst_n      input      input delay 0 to 50 ns, recovery and removal
below      input      input delay 0 to 50 ns
strobe     output     output delay 0 to 10 ns, 20 fF
coarse     output     output delay 0 to 10 ns, 20 fF
vbb_ok     output     output delay 0 to 10 ns, 20 fF
pump_clk   output     generated clock, divided by 1 from clk, 20 fF
=========  =========  ==============================================

Every input other than clk is driven by a buf_2 and gets the input budget,
so an input added to the RTL is timed without a change to the SDC. The
50 ns budget holds the comparator's decision, which is latched on the
strobe and read on the next rising edge of clk. An output in the clock
network leaves as a generated clock of the same name, which keeps the gated
pump clock from being timed as data.

3. Figures
----------

After the flow, flow/report.tcl reads 6_final.odb, the committed SDC, the
SPEF of OpenRCX (the platform's one rule set) and the Liberty of one corner,
in a session of its own for each corner. check_setup must find no register
without a clock, no input without a delay, no loop and no faulty generated
clock, or the figures are refused. tools/flow_report.py reads both corner
reports and the DRC database, and fails on a missing, repeated or garbled
figure. The bench prints the figures below.

=============  ==================================================================
Figure         Content
=============  ==================================================================
violations     DRC items of the GDS (kit deck, one thread), plus the detailed
               router's DRC markers and check_antennas net violations in the
               final layout
setup_slack    worst setup or recovery slack of the two corners (ns)
hold_slack     worst hold or removal slack of the two corners (ns)
=============  ==================================================================

4. Results
----------

The results below are from one run of ``signoff sim signoff/kabnegbiaspump.toml
flow --samples 0 -j 1 --out build/flow_check`` on commit b13f198. The
implementation of the routed block is given first.

===========================  ====================================================
Item                         Value
===========================  ====================================================
Die                          88.66 um x 88.66 um
Core area                    6350 um2
Cells without taps, fill     172
Flip-flops                   29
Clock gate                   1 (dlclkp_1)
Clock tree                   8 clkbuf_16, 3 dummy loads
Other buffers                10 (6 at the ports, 2 for hold, 2 from design repair)
Taps, fill                   77, 637
Cell area                    1968 um2
Utilisation                  31 %
===========================  ====================================================

The worst slacks of each corner, with the 5 % derate, are as follows.

======  ===========  ================================  ==========  ===================================
Corner  Setup (ns)   Setup path                        Hold (ns)   Hold path
======  ===========  ================================  ==========  ===================================
slow    37.33        below to patient[2]               1.79        rst_n to in_band_run[0], removal
fast    48.85        below to patient[2]               0.178       vbb_ok to vbb_ok
======  ===========  ================================  ==========  ===================================

The bench printed the figures below.

=============  =========  =====
Figure         Value      Limit
=============  =========  =====
violations     0          0
setup_slack    37.3295    0
hold_slack     0.1777     0
=============  =========  =====

The KLayout DRC of the GDS found no item, the detailed router left no DRC
marker, and check_antennas found no net violation. The flow's own report of
both corners in one session (6_finish.rpt) gave 37.32 ns of setup slack at
the slow corner and 0.17 ns of hold slack at the fast corner, within 10 ps
of the figures above.

The CPU time of flow/run.sh in that run was 99.6 s (89.98 s user and 9.64 s
system, from the shell's times), and 101.1 s for the whole ``signoff sim``
command (/usr/bin/time). Global and detailed routing took 52 s of the 72 s
that the flow's steps logged.
