Comparator decisions and kickback
=================================

The comparator is a PMOS-input StrongARM whose second input sees a replica
of the tap's source. Sections 1 to 8 record versions of the netlist and its
testbenches that failed. All figures are from the schematic, in the
comparator_trip and comparator_undecided testbenches unless stated
otherwise.

1. Skewed latch inputs
----------------------

1.1 Failure
~~~~~~~~~~~

The first latch read the StrongARM outputs through NOR inputs of unequal
strength, so that outputs held at the metastable level would read as
below = 0. The trip sat 11 mV below ground at the tap at tt.

1.2 Cause
~~~~~~~~~

The strong and weak gates put different capacitance on the two outputs,
about 5 fF against 2 fF on nodes of a few femtofarads, and the lighter
output won the race.

1.3 Fix
~~~~~~~

Each output drives one minimum inverter and one NOR input of identical
size. The latch is cleared by a short pulse at the strobe's rising edge, so a
decision that has not arrived leaves below = 0 without any skew.

2. Decisions that depended on the time step
-------------------------------------------

2.1 Failure
~~~~~~~~~~~

With a constant input the decisions alternated from one strobe to the next
(0101...), and a larger input gave fewer decisions of 1 than a smaller one.

2.2 Cause
~~~~~~~~~

With trapezoidal integration and a 5 ns maximum step the reset nodes rang
and kept millivolt residues that depended on the last decision. With Gear
integration at the default trtol the regeneration took place within a single
time step.

2.3 Fix
~~~~~~~

Both testbenches use method=gear and trtol=1. The pending-decision search
also uses reltol=1e-5, because at the default tolerance the balance point
moved by about 100 uV.

3. Replica without the reference source
---------------------------------------

3.1 Failure
~~~~~~~~~~~

With the replica as 5 Mohm and 300 fF to gnd, the trip sat 5.5 mV low at the
tap at tt, with the divider stand-in and no kick cancellation. In the final
circuit with the real divider, the same change puts it 3.5 mV low.

3.2 Cause
~~~~~~~~~

The input pair's kick lasts about 1 ns. The tap's capacitor to VREF only
reaches ground through the 10 kohm reference source, which is 2 ns for
200 fF, so during the kick the tap is lighter than the replica and moves
further.

3.3 Fix
~~~~~~~

The replica has its upper capacitor to a 10 kohm resistor, as the tap has to
VREF. Cancel channels on both inputs halve the kick. With a 1 ohm or a
30 kohm reference source the trip moves by +2.7 mV or +0.8 mV at tt.

4. Slow tail
------------

4.1 Failure
~~~~~~~~~~~

A 0.42/1 um tail, meant to spread the kick over the tap's time constant,
took 77 ns to decide a 2 mV input at ss_cold, where the target is 50 ns.

4.2 Cause
~~~~~~~~~

At 1.1 V and 0 C the tail node rose slowly to the input pair's threshold, and
the side nodes reached the cross-coupled PMOS threshold only 35 ns after the
strobe.

4.3 Fix
~~~~~~~

The tail is 1/0.15 um. The kick is handled by the replica and the cancel
channels, and a 2 mV input now takes 23 ns at ss_cold.

5. Offset
---------

5.1 Failure
~~~~~~~~~~~

With two 2/0.5 um devices a side the offset sigma was 8 mV at tt (eight
mismatch samples), against a target of about 4 mV.

5.2 Cause
~~~~~~~~~

The overdrive of an input pair at 0 V common mode is large, so the side
nodes reach the tail early and the latch's mismatch is hardly divided by any
gain. Larger cross-coupled devices did not lower it.

5.3 Fix
~~~~~~~

Two 4/1 um devices a side. The offset sigma is 3.3 mV at tt (16 samples),
3.4 mV at ss_cold and 3.8 mV at ff_hot (eight samples each). The average
supply current at tt rose from 58 nA to 84 nA, and to 111 nA with the cancel
channels.

6. Short poly resistor
----------------------

6.1 Failure
~~~~~~~~~~~

One ss_cold mismatch sample of comparator_trip found no trip. From 31 us on,
the replica's internal node ran away to thousands of volts.

6.2 Cause
~~~~~~~~~

The 10 kohm resistor was res_xhigh_po, 1.3 um long. The model's voltage
coefficient grows as the length shrinks and turns negative at a few tens of
volts, so one overshooting Newton step ran away.

6.3 Fix
~~~~~~~

The 10 kohm resistor is res_high_po, whose model is linear. Both testbenches
print no figures when the voltage between the inputs exceeds 0.1 V, so such
a run fails.

7. Fixed 10 uV input
--------------------

7.1 Failure
~~~~~~~~~~~

With +10 uV on the tap, comparator_undecided read below = 1 at ff_hot, and at
no corner was the decision still pending at the sample.

7.2 Cause
~~~~~~~~~

The latch's own offset in that testbench is tens of microvolts, and a
noiseless simulation decides any input that is not balanced to well below a
microvolt.

7.3 Fix
~~~~~~~

The testbench searches the input by bisection to the balance point, checks
below over the whole time in which the decision is pending (89 ns at
ss_cold), and times the 2 mV decision from that point.

8. Side nodes below ground
--------------------------

8.1 Failure
~~~~~~~~~~~

With the tap held at 0 V, the side nodes fall to -0.43 V at tt, -0.28 V at
ss_cold and -0.53 V at ff_hot for about 1 ns after each strobe rises. The
reset NMOS drains on these nodes are n+ in the substrate, which the well
rules forbid below ground.

8.2 Cause
~~~~~~~~~

As the tail rises, the input channels of 8 um2 a side draw part of their
charge through the drains, and each side node holds only about 10 fF.

8.3 Fix
~~~~~~~

The side resets are now released at the end of the clear pulse, as
described in the note Comparator side release. Two earlier changes removed
the dip and were dropped, because the dip lengthens the integration that
sets the offset.

- Reset gates released two inverters after the tail: -33 mV at ff_hot, but
  an offset sigma of 5.2 mV at tt (16 samples) and 8.8 mV at ff_hot (eight
  samples), and 122 nA at tt.
- 20 fF from strobe to each side node: -46 mV at ff_hot, but an offset sigma
  of 7.8 mV at tt (16 samples), 161 nA at tt, and 36 ns for a 2 mV decision
  at ss_cold.
