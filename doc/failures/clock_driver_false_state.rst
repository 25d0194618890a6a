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

Each delay resistor is now drawn as the generator's snake of five rows, so
the extracted driver holds one device for each, as the schematic does. A
snake row is 1.2 um shorter than a straight segment of the same span, so the
drawn rows did not move, and the resistors became 180.72 um (1.34 Mohm) and
45.72 um (340 kohm) long, 2.3 % and 8.6 % below the first values. The
whole-circuit testbenches and the core testbench also use Gear integration,
which cost about the same time as the trapezoidal rule here. With Gear alone
the jump still came once in the first clean-clone sign-off run, in the stress
run at tt with 300 nA (db_drive at -2.3 V from 14.5 us, and 262 V reported
across a 1.8 V device). The clock is a pulse source again, whose breakpoints
keep the step short at every clock edge.

4. Regulate with the trapezoidal rule
-------------------------------------

The regulate testbench, which makes 103 of the sign-off runs, returned to the
trapezoidal rule once the snakes were drawn. At tt with 300 nA one run took
34.7 CPU-s against 43.8 with Gear (``signoff sim``, one thread). Over the six
corner and load runs the ripple moved by 0.1 to 1.4 mV except at ss_cold
with no load (23.9 to 27.7 mV) and at ff_hot with 300 nA (50.4 to 49.9 mV),
where the limit cycle settled on another burst pattern, which also moved the
supply-current figure there from 2.14 to 2.63 uA. Every run regulated. The delay nodes
were not saved in these runs, so a false state would show only as a run that
stops regulating, as it did at first. powerup, overshoot and stress keep
Gear.
