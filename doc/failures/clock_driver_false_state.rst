Clock driver false state in transient
=====================================

1. Failure
----------

With the drawn core extracted, the regulate testbench at ff_hot with no load
stopped regulating: after the landing every decision read 0, the pump ran
continuously and VBB still rose. A run that saved the clock driver's delay
nodes showed why. At 5.52 us, in a quiet stretch while db_rc charged through
its 1.37 Mohm resistor, one time step of 1.15 ns took db_drive from 1.30 V to
3.65 V and db_rc from 1.13 V to -0.89 V, and the solution stayed there (db_drive
2.84 V, db_rc -1.35 V), so gb never fell, ga never rose and stage 2 stopped.
An earlier powerup run at tt (with a smooth clock and 20 ns maximum steps)
did the same in the da chain at 16.4 us, and the stress bench of that run
reported 7.99 V across a 1.8 V device. Both states are far outside the
supply and no physical circuit holds them.

2. Cause
--------

The delay resistors are drawn as five segments in series (5 x 37 um and
5 x 10 um), so the extracted driver holds ten of the kit's voltage-dependent
poly resistor bodies where the schematic has two. The jump is numerical:
the same run at the same corner with Gear integration, with a relative
tolerance of 2e-4, or with 1 ns maximum steps kept every delay node between
-0.03 V and 1.34 V.

3. Fix
------

The whole-circuit testbenches and the core testbench use Gear integration,
which costs about the same time as the trapezoidal rule here. With it the
overshoot testbench gave figures at all eight positions of the crossing at
ff_hot, and regulate at ff_hot with no load and at tt with 300 nA regulated
(extracted core). The clock is a pulse source again, whose breakpoints keep
the step short at every clock edge. A single snake resistor per delay would
remove the segments from the extracted netlist, but the generator's snake
is 0.9 um longer than the straight segments and did not fit the drawn row
without further changes.
