Plate net below ground
======================

1. Failure
----------

The row substrate_nplus asks that no n+ diffusion in the substrate and no
n-well goes below 0 V. The stress bench at tt with 300 nA, on the extracted
core with the divider and comparator as schematics, gave
min_substrate_nplus = -0.133 V on the plate net pb (the drain of xpb_fin_n,
the final NMOS of the pb driver) at 2.410 us. At 1.3 V and 0 C the same net
reached -0.16 V. After pb, the next lowest nodes are the middle nodes of the
clock driver's NAND stacks and the comparator's latch nodes, 0.05 to 0.08 V
below ground.

2. Cause
--------

The dip falls at the instant when p starts to fall and pb has not yet started
to rise. The powerup waveform of the same run (stress.dat, 2.4098 to
2.4105 us) gives:

========  ======  ======  ======  ======
Time      p (V)   pb (V)  A (V)   B (V)
========  ======  ======  ======  ======
2.4098    1.236   0.001   0.263   -0.388
2.4102    0.266   -0.132  -0.689  -0.524
2.4105    0.092   0.744   -0.840  0.331
========  ======  ======  ======  ======

Two charges land on pb while its NMOS is on and its PMOS is still off. The
falling pb_pre couples through the gate-drain capacitance of the 14 um PMOS
and the 3 um NMOS of the final stage (the Miller step that also lifts p to
1.236 V as it starts to fall). And the fall of A through its 600 fF flying
capacitor pulls B down through the gate capacitance of the cross-coupled
devices of stage 1 (and D through those of stage 2), which pulls pb down
through cap_b. The 3 um NMOS holds pb at about -0.13 V against that current
for a fraction of a nanosecond, until the PMOS turns on.

3. Attempts
-----------

One change, on the comparator, was made for this row: its side resets are
released after the tail turns on (see the note on the comparator side
release), which removed dips of -0.42 to -0.53 V there and left the latch
nodes at -0.05 to -0.08 V. Nothing has been changed on the plate driver yet.
A wider final NMOS of each plate driver, or a pb driver whose rise leads the
fall of p by a fraction of a nanosecond, would reduce the dip; both move the
plate crossing and the drawn clock driver, and neither has been run. The row
stands in signoff/pending with its figure.

4. Consequence
--------------

A dip of 0.13 to 0.16 V is far from the forward voltage of the n+ to
substrate junction at these temperatures, so the current it injects into the
substrate is negligible against the pump currents. The row's limit of 0 V is
kept as the specification gives it.
