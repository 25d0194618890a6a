Stage-2 p-well at start-up
==========================

1. Failure
----------

The rule for a node below ground is that an n+ diffusion in a deep-n-well
p-well has its p-well at or below it. At the first plate edges after the pump
starts, the stage-2 flying node d and the well-pump node well_b fall about
0.9 VDD below the ground level they rest at, while PW2 is still near 0 V. A
5 us start-up run at tt on the schematic (powerup stimulus, 0.2 ns steps)
put d 0.753 V and well_b 0.740 V below PW2 at the first falling edge of pb,
and d stayed more than 0.55 V below PW2 for about 15 ns, until its transfer
switch turned on. After about 2 us the well pump holds PW2 below the nodes
except for dips of 0.08 to 0.11 V at the plate edges.

2. Cause
--------

PW2 can only fall as fast as the well pump takes charge from it. At the first
edge well_b falls with pb, and the well transfer device (gate on well_a)
shares PW2's charge with well_b over a few nanoseconds, while d falls within
the 1 ns plate edge. PW2 starts near 0 V, because nothing below ground exists
before the pump runs.

3. Attempts
-----------

The table gives the largest forward bias of each node against PW2 in the
same run for three changes of the stage. None changes the first edge by more
than 0.06 V, so the forward bias at start-up is left as it is and stands in
signoff/pending.

===============================================  ======  ======  ======  =====================
Variant                                          c       d       well_b  late dips (after 4 us)
===============================================  ======  ======  ======  =====================
As built (150 fF well pump, 300 fF reservoir)     0.196   0.753   0.740   0.08 to 0.11 V
300 fF well pump, 100 fF reservoir                0.146   0.739   0.735   0.03 to 0.08 V
As above, well transfer devices 2 um wide         0.139   0.695   0.673   0.03 to 0.10 V
As above, no reservoir                            0.363   0.714   0.700   0.05 to 0.10 V
===============================================  ======  ======  ======  =====================

4. Consequence
--------------

The npn bench adds the kit's vertical NPN (deep n-well, p-well, n+) at every
n+ diffusion in PW1 and PW2, scaled to its area, and runs the power-up
stimulus with and without them. Its results at the three corners are in the
README.
