Pump-down overshoot
===================

1. Failure
----------

The first controller pumped continuously from reset until the first
decision with below = 1. That decision comes up to ten clocks after VBB has
crossed the set point, depending on where the crossing falls in the strobe
period, and each clock adds about 19 mV near -1.5 V at ff_hot with no load.
powerup at ff_hot with no load gave vbb_lowest = -1.679 V, below the
-1.65 V edge of the band (schematic, signoff sim on the commit before the
fix). The same runs gave about 12 mV a clock at tt and 7 mV at ss_cold.

2. Cause
--------

The controller has one bit of information about VBB, once every ten clocks.
Fewer pump clocks a strobe period bound the overshoot but slow the
pump-down in the same ratio. Per-clock steps taken from the powerup runs
give about 24 us to -1.35 V at ss_cold with 300 nA for six clocks a period,
which leaves almost nothing of the 25 us stretch goal, and six clocks still
give about 115 mV of overshoot at ff_hot. Two-clock bursts after a far
crossing have the opposite problem: at ss_cold with 300 nA they lose to the
load, and the usual growth of the burst then lands with up to ten clocks.

3. Fix
------

The comparator gets a second, shallower threshold during pump-down, and the
controller runs in three phases.

* PUMPDOWN. A 12 fF MIM from the new input coarse to the replica input of the
  comparator lifts that input by about 40 mV at the tap while the comparator
  decides, so below reads 1 once VBB is below about -1.38 V (-1.364 V at
  ff_hot, -1.384 V at tt, -1.403 V at ss_cold in the coarse_trip run on the
  schematic). The pump runs eight clocks of every ten, resting over the
  strobe and the sampling clock, so no pulse lands between a decision and its
  effect.
* APPROACH. After the first coarse below = 1, each decision at the set point
  that reads 0 gives a two-clock burst, for eight decisions, after which
  bursts grow by two clocks as in regulation. A light load therefore lands
  within two clocks of the set point, and a heavy load still gets the whole
  pump.
* REGULATE. From the first below = 1 at the set point, as before.

The coarse capacitor is taken off the replica's capacitor to ground, so the
replica still matches the tap for kickback. In the overshoot bench at ff_hot
with no load the pump clock was held for 0 to 7 clocks after reset, which
moves the crossing through every position of the strobe period: the lowest
VBB was -1.529 V to -1.541 V (schematic). powerup gave -1.540 V at ff_hot with
no load and -1.539 V at ss_cold with 300 nA, and t_pumpdown 11.5 us at
ss_cold with 300 nA (schematic). The figures on the extracted core are in the
README.
