Stage-2 start-up with drawn wiring
==================================

The stage-2 switches are thick NMOS whose gates swing from pw2 to vdda,
driven by two level shifters. Each shifter lifts the gate of its pull-down
(kick) about 1 V above pw2 through a MIM from its buffered input, and
returns kick to pw2 through a restore gated by a second coupled node
(clear), which the partner shifter's clear restores in turn (see the notes
on the level shifter kick restore and on the level shifter cascode gate).
Both coupled swings are set by the ratio of the coupler to the node's own
load, so they shrink with every fF of wiring. Figures marked extracted come
from Magic's extracted netlist of the drawn stage (capacitance only) in the
same testbench as the schematic.

1. Failure
----------

In the first drawing the two shifters sat at the two ends of the cell, so
the clear pair and the switch-gate tracks ran across most of its 70 um. With
the extracted stage, the stage2_startup testbench stalled at ss_cold, and
stage2_out left almost no nesting of the switch gates inside the plate
phases. The table gives both testbenches with the first netlist and drawing.
The dip is how far the lowest flying node falls below pw2.

=========  ==========  =======  =======  =======  =======  =======  ==========
Corner     Netlist     Output   pw2      Nesting  Gap      Dip      Start-up
                       (uA)     (V)      (ns)     (ns)     (V)      output (V)
=========  ==========  =======  =======  =======  =======  =======  ==========
tt         extracted   5.64     -2.093   3.22     10.32    0.35     -2.379
ss_cold    extracted   3.47     -1.760   0.05     9.25     0.48     -1.149
ff_hot     extracted   7.77     -2.322   3.97     10.32    0.32     -2.582
tt         schematic   5.40     -2.315   4.11     10.09    0.11     -2.388
ss_cold    schematic   3.67     -2.104   3.19     9.97     0.12     -2.180
ff_hot     schematic   7.47     -2.518   4.47     10.10    0.11     -2.592
=========  ==========  =======  =======  =======  =======  =======  ==========

The limits are 2 ns of nesting and 3 ns of gap at ss_cold, and a start-up
output of -1.6 V or lower.

2. Cause
--------

Extraction put 10.8 and 10.5 fF on the two clear nodes, 7.6 fF on each
cascode gate and 7.3 and 7.7 fF on the switch-gate nodes ga_hv and gb_hv,
against estimates of 0.5 to 1 fF. Most of it came from the clear pair and
the gate tracks across the cell, and 2.3 fF of each clear node coupled to
the well node well_b.

Against its 20 fF coupler, clear then rose only about 0.55 V above pw2 at
ss_cold, while the thick restores need about 0.9 V (1 uA at 0.9 V for a
1.5/0.5 um device at ss, 0 C). The stalled run shows the chain that
followed. Clear_b was never returned to pw2, because its restore was gated
by clear_a, and stayed 0.6 to 1.6 V above it. Kick_b was then drained
while it had to hold gb_hv low, and gb_hv drifted up to 0.3 V in the ga
phase. Kick_a came back only to 0.85 V above pw2, so its pull-down fought
the pull-up at every rise of ga_hv, and the current pushed pw2 up by 0.4 V
in every ga phase.

The thick pull-down also runs barely above threshold on a 1 V kick at
ss_cold, so the drawn loads slowed the falling switch gate by about 3 ns,
which took the nesting to zero. The schematic with the extracted loads added
as capacitors to gnd on the shifter and well nodes stalls in the same way
(stage2_startup, ss_cold: -1.13 V), so the loads alone explain the failure.

3. Fix
------

3.1 Floorplan
~~~~~~~~~~~~~

The switches and the pw2 devices of both shifters now sit in two rows at
the middle of one deep n-well of 27.7 um by 12.0 um (it was 68 um by
7.9 um). The eight switches fill the lower row. The upper row holds each
shifter's pull-down, cascode restore and both restores, with the two clear
restores either side of the axis, so the clear pair crosses about 3 um.
Each shifter output runs 9 um along a met2 track to its three switch gates
and 8 um up to its cascode, which sits in a bump of the deep n-well's ring.
The couplers lie between the well and the buffers, which keep to the outer
top corners. The cell outline (70.0 um by 41.3 um) and every port label are
unchanged. The table gives the extracted capacitance of the shifter nodes
(shifter a, shifter b where it differs). The part to a node's own drive
adds to its coupler rather than loading it.

=================  ===========  ===========  ====================
Node               Before (fF)  After (fF)   After, to own drive
=================  ===========  ===========  ====================
clear              10.8, 10.5   5.3, 5.5     2.0
kick               8.8          13.3         9.6
cascode_gate       7.6          3.6          0.9
ga_hv, gb_hv       7.3, 7.7     4.2, 4.4
=================  ===========  ===========  ====================

3.2 Circuit
~~~~~~~~~~~

The restores became thin devices, whose threshold of about 0.7 V at ss, 0 C
lies well under the clear swing, and the couplers were sized against the
drawn loads. The pull-down side was strengthened, and the buffer chain is
skewed towards the falling input edge, the only edge that counts against
the nesting. The table lists the changes to each shifter.

==============  =====================  =========================
Device          Before                 After
==============  =====================  =========================
kick restore    g5v0d10v5, 0.84/0.5    nfet_01v8, 0.84/0.15
clear restore   g5v0d10v5, 0.42/0.5    nfet_01v8, 0.42/0.15
clear coupler   3 x 3 um, 20 fF        3 x 5.5 um, 34 fF
kick coupler    7 x 7 um, 100 fF       10 x 10 um, 200 fF
pull-down       1.5/0.5                4/0.5, two fingers
cascode         0.84/0.5               1.26/0.5
pull-up         0.84/0.15              1.68/0.15
buffer 1        0.42 / 0.84            0.5 / 1.5 (NMOS / PMOS)
buffer 2        1 / 2                  3 / 3
buffer 3        2 / 4                  4 / 12
==============  =====================  =========================

In stage2_out on the extracted stage, clear now swings 0.96 V above pw2 at
ss_cold and 1.16 V at ff_hot, and kick 1.08 V and 1.27 V. Both thin devices
sit in pw2 between pw2 and nodes coupled above it (section 4.4).

4. Results
----------

4.1 Stage testbenches
~~~~~~~~~~~~~~~~~~~~~

The table gives stage2_out and stage2_startup with the final netlist and
drawing.

=========  ==========  =======  =======  =======  =======  =======  ==========
Corner     Netlist     Output   pw2      Nesting  Gap      Dip      Start-up
                       (uA)     (V)      (ns)     (ns)     (V)      output (V)
=========  ==========  =======  =======  =======  =======  =======  ==========
tt         extracted   5.63     -2.122   4.01     10.65    0.32     -2.378
ss_cold    extracted   3.85     -1.861   2.78     10.96    0.38     -2.172
ff_hot     extracted   7.77     -2.342   4.40     10.48    0.29     -2.581
tt         schematic   5.40     -2.288   4.27     10.35    0.15     -2.388
ss_cold    schematic   3.67     -2.066   3.62     10.59    0.18     -2.180
ff_hot     schematic   7.47     -2.494   4.56     10.29    0.15     -2.592
=========  ==========  =======  =======  =======  =======  =======  ==========

4.2 Level shifter testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level_shifter testbench instantiates the shifter alone, so it runs on
the schematic. The table gives its delays and its current into pw2 with
pw2 at -2.4 V, before and after.

=========  ================  ================  ===============  ===============
Corner     Rise / fall (ns)  Rise / fall (ns)  pw2 current      pw2 current
           before            after             before (uA)      after (uA)
=========  ================  ================  ===============  ===============
tt         0.96 / 0.87       1.07 / 0.71       0.137            0.195
ss_cold    1.78 / 1.73       1.95 / 1.30       0.127            0.180
ff_hot     0.62 / 0.52       0.72 / 0.43       0.147            0.209
=========  ================  ================  ===============  ===============

4.3 Margin against wiring
~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic was loaded with capacitors to gnd on every inner node of both
shifters, equal to 1.0 and 1.5 times the extracted capacitance of the node
less the part to its own drive, and with the extracted loads of the well
and flying nodes. At 1.0 times it agrees with the extracted stage at
ss_cold (nesting 2.83 against 2.78 ns, pw2 -1.867 against -1.861 V,
start-up -2.168 against -2.172 V). The table gives the stage testbenches at
1.5 times.

=========  =======  =======  =======  =======  =======  ==============
Corner     Output   pw2      Nesting  Gap      Dip      Start-up
           (uA)     (V)      (ns)     (ns)     (V)      output (V)
=========  =======  =======  =======  =======  =======  ==============
tt         5.38     -2.069   3.89     10.82    0.41     -2.375
ss_cold    3.65     -1.807   2.29     11.09    0.47     -2.164
ff_hot     7.46     -2.308   4.33     10.59    0.36     -2.578
=========  =======  =======  =======  =======  =======  ==============

The level_shifter testbench with the same loads gives the figures below
(pw2 at -2.4 V).

=========  ================  ================  ===============  ===============
Corner     Rise / fall (ns)  Rise / fall (ns)  pw2 current      pw2 current
           1.0 times         1.5 times         1.0 times (uA)   1.5 times (uA)
=========  ================  ================  ===============  ===============
tt         1.66 / 0.94       1.97 / 1.06       0.367            0.453
ss_cold    3.24 / 1.92       3.95 / 2.27       0.342            0.423
ff_hot     1.08 / 0.58       1.26 / 0.66       0.394            0.485
=========  ================  ================  ===============  ===============

4.4 Device stress
~~~~~~~~~~~~~~~~~

The stress bench was run on the whole circuit with the extracted stage and
the schematic clock driver and stage 1. With no load the largest voltage
across a 1.8 V device was 1.571 V at tt, 1.422 V at ss_cold (on a comparator
device) and 1.747 V at ff_hot, against 1.512, 1.425 and 1.719 V with the
first drawing. With 300 nA it was 1.573, 1.385 and 1.747 V. The largest is
now the drain-to-source voltage of a thin kick restore about 2.4 us into
start-up, while pw2 falls under a floating kick. The largest body forward
bias, 0.73 to 0.79 V on a transfer switch at 2.36 us, is the same as with
the first drawing.

4.5 Whole circuit
~~~~~~~~~~~~~~~~~

The powerup testbench ran on the same circuit with 300 nA of load. The
table gives the pump-down time from 0 V to -1.35 V and the final error
from power-up, with the first drawing and with this one.

=========  ================  ================  ===============  ===============
Corner     Pump-down (us)    Pump-down (us)    Final error      Final error
           before            after             before (mV)      after (mV)
=========  ================  ================  ===============  ===============
tt         7.32              7.32              48.3             47.6
ss_cold    12.48             12.13             26.7             27.3
ff_hot     7.08              7.12              36.0             35.8
=========  ================  ================  ===============  ===============

The whole circuit pumped down with the first drawing too. The stall was
seen only in the stage2_startup testbench, whose vneg1 ramp and switch
phases come from sources. Regulate was not run.

5. Status
---------

Every stage figure holds with the extracted stage and with 1.5 times its
inner-node wiring. Three figures remain worse than on the schematic.

- The flying nodes dip 0.29 to 0.38 V below pw2 when extracted (0.15 to
  0.18 V on the schematic, 0.32 to 0.48 V with the first drawing). Pw2 sits
  about 0.2 V higher than on the schematic, because the shifter charge and
  the well-node wiring load the small well pump.
- With the drawn loads, each shifter draws 0.34 to 0.39 uA into pw2, above
  the 0.3 uA budget of the architecture (kabnegbiaspump architecture,
  section 3). The output wiring (4.2 and 4.4 fF) costs about 38 nA per fF
  at ff_hot.
- With the drawn loads, the output rise at ss_cold takes 3.24 ns. Only the
  fall counts against the nesting, and the gap stays above 10 ns.

The buffer input on ga and gb is now 2.0 um of gate (1.26 um before), which
the clock driver must drive. The whole-circuit runs above used the
schematic clock driver and stage 1, not the drawn core.
