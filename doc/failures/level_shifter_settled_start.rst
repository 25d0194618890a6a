Level shifter start from a settled supply
=========================================

Each stage-2 level shifter couples two nodes from its buffered input, kick
(the pull-down gate, through 200 fF) and clear (the gate of the kick
restore), and returns each to pw2 through a restore device: kick through a
device gated by clear, clear through a device gated by the partner
shifter's clear (see the note on the level shifter kick restore). Both
nodes swing about 1 V above pw2. Figures below are from the extracted pump
core with the divider and the comparator as schematics, unless marked
schematic.

1. Failure
----------

The stress bench starts the controller 1 us after the supply ramp, while the
ramp's charge still sits on the coupled nodes. A start from a settled
supply was not run: the supply up at the operating point, then reset and
ref_good released at 1 us, as after a long reset, a late ref_good or a slow
supply ramp. The bench stress_settled (benches/powerup_settled.sp through
tools/stress.py, 300 nA) runs that case. With the thin restores
(nfet_01v8, 0.84/0.15 and 0.42/0.15) it gave the figures below; the last two
rows are crossings run through benches/whole.toml.

======================  ==========  ===========================================
Corner                  Largest     Device and pair
                        pair (V)
======================  ==========  ===========================================
tt                      1.880       kick restore of shifter b, drain to gate
ss_cold                 1.725       kick restore of shifter b, drain to gate
ff_hot                  2.057       kick restore of shifter a, gate to source
ss, 1.3 V, 0 C          2.031       kick restore of shifter b, drain to source
ff, 1.3 V, 0 C          2.044       kick restore of shifter b, drain to gate
======================  ==========  ===========================================

At ff_hot the pair peaked at 1.579 us, 3 ns after the first pump edge, with
clear_a at +1.307 V and kick_a at -0.750 V. In the same run the kick restore
of shifter b reached 1.998 V from kick to pw2 and both clear restores
1.883 V.

2. Cause
--------

Kick and clear have no DC path except through the restores to pw2, so with
the supply up and no clock both leak to pw2, whatever the input. At the
operating point of the ff_hot run pw2, both kicks and both clears sat at
+0.244 V. In operation, kick sits one swing above pw2 while its input is
low and clear sits one swing above pw2 while its input is high. From rest,
the first rising input therefore drives clear one swing above pw2 and kick
one swing below it, and the first falling input drives kick above and clear
below, so the restore sees twice the swing until it has pulled kick back.
At the first edges pw2 also fell from +0.244 V to -0.542 V within 40 ns,
which left the kicked-up kick of shifter b 2 V above pw2. With the clock
held, one switch gate is driven to vdda and the other, whose pull-down has
lost its kick, floats up to it, so every stage-2 switch was on at the
release.

After a supply ramp the coupling of the ramp leaves the kick of the shifter
whose input is low near +1.2 V, its operating level, and that charge leaks
away slowly, so the stress bench, released 1 us after the ramp, does not
reach this case.

3. Fix
------

Both restores of each shifter are nfet_g5v0d10v5, so every device on kick and
clear is a thick device or a MIM, and the first edges from any rest level
are within their rating. Their only gate drive is the clear swing, about
0.95 V above pw2 at ss_cold, where a thick device is barely on and its
current roughly doubles for every 40 mV of gate drive. The kick restore is
1.26/0.5 um, and the clear coupler grows from 3 x 5.5 um (34 fF) to
3.5 x 6 um (43 fF), which returns the clear swing lost to the thick gate.
The clear restore is minimum, 0.42/0.5 um. The table gives the devices.

==============  ========================  ========================
Device          Before                    After
==============  ========================  ========================
kick restore    nfet_01v8, 0.84/0.15      nfet_g5v0d10v5, 1.26/0.5
clear restore   nfet_01v8, 0.42/0.15      nfet_g5v0d10v5, 0.42/0.5
clear coupler   3 x 5.5 um, 34 fF         3.5 x 6 um, 43 fF
==============  ========================  ========================

In the drawing the two restores of a shifter share one side of their guard
rings, and the clear restores of the two shifters share one side on the
axis, 2.16 um apart so that their tip implants keep 0.7 um. The clear
coupler grows to the left and upwards, within the 1.34 um that it must keep
from the clear_drive track above it. The cell outline, the port positions
and the pump core are unchanged. Extraction puts 5.9 and 6.2 fF on clear_a
and clear_b (5.3 and 5.5 fF before); kick, the switch gates and the cascode
gates change by less than 0.1 fF.

4. Results
----------

4.1 Device stress
~~~~~~~~~~~~~~~~~

The table gives the largest pair of stress_settled and of the stress bench,
both with 300 nA, before and after the change. After it the largest pair is
on a stage-1 device or on the comparator, and no level-shifter device is
among them.

======================  ===============  ===============  ===============  ===============
Corner                  Settled before   Settled after    Ramp before      Ramp after
======================  ===============  ===============  ===============  ===============
tt                      1.880            1.520            1.552            1.454
ss_cold                 1.725            1.336            1.337            1.337
ff_hot                  2.057            1.646            1.760            1.645
ss, 1.3 V, 0 C          2.031            1.626
ff, 1.3 V, 0 C          2.044            1.706
======================  ===============  ===============  ===============  ===============

The stress bench's other figures did not move: the lowest substrate n+ node
is -0.133, -0.143 and -0.115 V at tt, ss_cold and ff_hot (-0.133, -0.142 and
-0.117 V before), and the largest body forward bias 0.758, 0.771 and
0.721 V (the same before).

4.2 Shifter timing
~~~~~~~~~~~~~~~~~~

In the settled run at ss_cold, kick is within 49 mV of pw2 10 ns after its
input rises and within 13 mV at the end of the 20 ns phase that the switch
gates get in the whole circuit. Clear rises a median 0.947 V above pw2
(0.939 V before) and kick 1.039 V (1.038 V before). The level_shifter
testbench (schematic, pw2 at -2.4 V) gives the delays and the current into
pw2 below, within 3 ns and 0.3 uA.

=========  ================  ================  ===============  ===============
Corner     Rise / fall (ns)  Rise / fall (ns)  pw2 current      pw2 current
           before            after             before (uA)      after (uA)
=========  ================  ================  ===============  ===============
tt         1.07 / 0.71       1.08 / 0.72       0.195            0.194
ss_cold    1.95 / 1.30       1.98 / 1.32       0.180            0.180
ff_hot     0.72 / 0.43       0.73 / 0.43       0.209            0.209
=========  ================  ================  ===============  ===============

4.3 Whole circuit
~~~~~~~~~~~~~~~~~

powerup with 300 nA, the core bench and regulate and the model bench at
ff_hot give the figures below, before and after. Three figures in a cell
are tt, ss_cold and ff_hot.

====================================  =========================  =========================
Figure                                Before                     After
====================================  =========================  =========================
Pump-down, powerup (us)               7.28 / 12.39 / 7.08        7.29 / 12.39 / 7.08
Final error, powerup (mV)             49.2 / 28.8 / 33.5         48.7 / 28.3 / 38.9
Lowest VBB, powerup (V)               -1.549 / -1.535 / -1.536   -1.549 / -1.534 / -1.539
Pump-down, core (us)                  5.73 / 9.64 / 4.08         5.73 / 9.64 / 4.08
VBB in regulate, no load (V)          -1.495 to -1.541           -1.496 to -1.545
Ripple in regulate, no load (mV)      44.8                       46.2
Model pump-down error (%)             15.20                      15.19
====================================  =========================  =========================

5. Attempts
-----------

The restore sizes were chosen on the schematic with the extracted wire loads
of the shifter nodes added as capacitors. A 0.84/0.5 um kick restore with
the 34 fF coupler left kick 0.16 V above pw2 10 ns into the phase at
ss_cold early in start-up, and a 1.26/0.5 um one 0.12 V. The larger coupler
brings that to 0.07 V. The first drawing of a 3.5 x 6.5 um coupler broke
the 1.34 um spacing from the capacitor to the clear_drive track, and the
first ring-sharing placement, 2.13 um apart, broke the 0.7 um spacing of
the tip implants. A 4 x 5.5 um coupler was clean but reached over the
output track of the cascode, and was not kept, so that clear_drive does not
couple into the switch gates.

The first stop timer of the settled bench held itself once started, and at
ff, 1.3 V, 0 C the operating point settled on a started timer (1000 V), so
the run ended at once. The timer is now held off until the release.
