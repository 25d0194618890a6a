Level shifter cascode capacitors
================================

The cascode gate of each stage-2 level shifter is kicked below gnd by one
MIM from the pull-up drive and held by a second MIM to gnd (see the note on
the level shifter cascode gate). Both were sized 1 um by 1 um in the
schematic. Figures below are from the schematic unless stated.

1. Capacitors below the drawable size
-------------------------------------

1.1 Failure
~~~~~~~~~~~

The layout could not draw either capacitor. The kit's cap_mim_m3_1
generator draws no side shorter than 2 um, so a 1 um by 1 um MIM has no
layout that matches it in LVS.

1.2 Cause
~~~~~~~~~

The two MIMs were sized for about 2.6 fF each, which sets the kick through
their ratio and the fixed parasitics of the gate node, without a check
against the generator's minimum.

1.3 Fix
~~~~~~~

Both MIMs are now 2 um by 2 um (about 9.5 fF each), drawn alike, so that
their ratio is kept. The gate parasitics are now a smaller share of the
node, so the kick is somewhat deeper. The table gives the level_shifter
testbench at tt before and after the change, with the wire estimates still
in the netlist.

================================  ========  ========
Figure                            1 x 1 um  2 x 2 um
================================  ========  ========
Rise, pw2 at 0 V (ns)             0.943     0.921
Fall, pw2 at 0 V (ns)             0.834     0.864
pw2 current, pw2 at 0 V (uA)      0.081     0.080
Rise, pw2 at -2.4 V (ns)          1.167     1.109
Fall, pw2 at -2.4 V (ns)          0.932     0.965
pw2 current, pw2 at -2.4 V (uA)   0.174     0.176
================================  ========  ========

The lowest cascode gate voltage with pw2 at 0 V, taken from the same
testbench with a minimum measure added on that node, is given below.

=========  ========  ========
Corner     1 x 1 um  2 x 2 um
=========  ========  ========
ss_cold    -0.44 V   -0.51 V
tt         -0.48 V   -0.55 V
ff_hot     -0.51 V   -0.58 V
=========  ========  ========

1.4 Status
~~~~~~~~~~

The deeper kick forward biases the drain junction of the gate restore by
up to 0.58 V at ff_hot until pw2 falls at start-up, against 0.51 V before.
The node under the cascode stays above 0.47 V at every corner, as before.

2. Drawn level shifter
----------------------

The drawn shifter has a 1.26 um cascode, and extraction puts 3.6 fF on the
cascode gate, 0.9 fF of it to kick_drive (see the note on stage-2 start-up
with drawn wiring). The table gives the lowest cascode gate voltage with
pw2 at 0 V, and the lowest voltage of the node under the cascode at either
pw2 level, from the level_shifter testbench on the schematic and with the
extracted loads added as capacitors to gnd.

=========  =============  =============  ===============  ===============
Corner     Gate,          Gate,          Under cascode,   Under cascode,
           schematic      drawn loads    schematic        drawn loads
=========  =============  =============  ===============  ===============
ss_cold    -0.52 V        -0.44 V        0.58 V           0.71 V
tt         -0.55 V        -0.48 V        0.50 V           0.64 V
ff_hot     -0.58 V        -0.52 V        0.45 V           0.55 V
=========  =============  =============  ===============  ===============

With the drawn loads the restore's drain junction is forward biased by at
most 0.52 V at power-up. On the schematic alone the wider cascode lets the
node under it fall to 0.45 V at ff_hot with pw2 at -2.4 V, below the
0.47 V given above, and the 1.8 V pull-up then sees 0.85 V.
