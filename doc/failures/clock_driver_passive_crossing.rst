Clock driver at slow transistors with high passives
===================================================

The clock driver makes the plates p and pb from clk_buf through a poly RC
delay, and the stage-2 switch phases ga and gb through a cross-coupled NAND
latch, ga = clk_buf AND hold_b and gb = clk_b AND hold_a. Each hold signal
is a second poly RC delay that keeps one switch phase off until the other
has been off for a while. Figures marked extracted come from the drawn core
(capacitance only); block figures come from the schematic.

1. Failure
----------

The crossing runs had paired high passives only with typical transistors
and with slow transistors at 1.3 V and 70 C. With slow transistors, 1.1 V,
0 C and res_xhigh_po and cap_mim_m3_1 both at their high corner, the
extracted core stopped pumping. The crossing is called ss_cold_high_passives
below.

The runs on the unchanged driver were these.

- Core testbench, 400 nA (``signoff sim signoff/pump_core.toml core
  --corner ss_cold_high_passives``, extracted): VBB never reached -1.35 V in
  40 us, and the open-circuit VBB and VNEG1 were -0.749 and -0.976 V.
- The same deck run for 40 us with 0.1 ns steps (extracted): VBB -0.334 V
  at 16 us and -0.741 V at 40 us.
- powerup, no load (``signoff sim benches/whole.toml powerup --corner
  ss_cold_high_passives --at iload=0``, extracted): VBB at -0.42 V after
  60 us and -0.49 V at the end of the 70 us run, vbb_ok never rose.
- clock_driver testbench (``signoff sim benches/blocks.toml clock_driver
  --corner ss_cold_high_passives --schematic``): 10.4 ns of nesting and
  33.7 ns of gap, a pass.

VNEG1 reached -0.91 to -0.98 V, so stage 1 worked and stage 2 did not. In
the long run ga rose to 0.995 V for about 2 ns in each period and hold_b
rose 49 ns after the clock edge. The block testbench passed, because the
schematic carries none of the 4.3 fF of wiring that the extraction puts on
each hold RC node. Fast transistors with low passives were also run on the
unchanged driver: the core pumped down in 7.73 us at 1.1 V, 0 C and in
5.02 us at 1.3 V, 70 C, and the block testbench gave 4.42 and 3.11 ns of
nesting there.

2. Cause
--------

hold_b rose one RC delay (1.34 Mohm into 10 fF and the wiring) after gb
fell. At ss_cold_high_passives that delay and the slow logic after it came
to about the half period, so hold_b rose after clk_buf had fallen and ga
was only a runt. The RC node of hold_a was emptied only while ga was high,
so hold_a stayed high, gb followed clk_b for the whole half period and
stage 2 never had its phase A. The delays had been sized on the pairing of
the three corners, where low resistance and capacitance come with slow
transistors. Poly resistance, MIM capacitance and transistor speed vary
independently, and a delay counted from the clock does not track the plate
driver, whose delay is mostly logic at ss.

3. Attempts
-----------

Each attempt was judged by the clock_driver testbench (schematic, a switch
phase at the driver output against 90 % of its plate, target 2 ns) at the
twelve corners of benches/blocks.toml, and by the switch-gate margins and
widths of ga and gb on the extracted core with edited delay devices.

- Shorter hold resistors alone. At 80.72 um (0.6 Mohm) the extracted
  margins stayed above 3.8 ns everywhere, but the testbench fell to
  -3.2 ns at ss_cold. It needs 135 um for ss_cold and about 150 um for the
  skew corner sf (0.89 ns at 135.72 um), where ga and gb were left only 9.8
  and 6.1 ns wide at ss_cold_high_passives on the extracted core. At sf the
  on-edge of ga compared a rising hold ramp with a falling plate ramp, and
  the receivers' threshold moves the two apart with the NMOS to PMOS
  skew.
- 50 fF MIM loads on the NAND outputs, with 100 um resistors, gave a delay
  that tracks the plate driver's logic: at least 2.44 ns in the testbench
  and 19.5 and 15.9 ns wide switch phases at ss_cold_high_passives. They
  cost 0.12 pC a clock, about 70 nA of supply current at tt with 100 nA,
  and left sf at 0.82 ns with smaller MIMs.
- Reversing the ramp of the hold_b delay (a PMOS reset and one more
  inverter) fixed sf, but needed 125 to 135 um and an asymmetric layout for
  no wider switch phases.
- Gating the reset devices with the plates alone timed the on-edges from
  the plates, but the drive inverter fought the reset through the resistor
  while the plate was high and the switch phase low, 45 fC a clock in the
  testbench. A series PMOS in place of the fight could not pass the low
  start of the ramp, and ga never rose at ss_cold.

4. Fix
------

Each hold delay is now started by the plate edge. The driver of the RC
node is a NOR of its switch phase and its own plate (ga and p for hold_a,
gb and pb for hold_b), and the reset device is gated by the same plate.
While the plate is high the drive is low and the node is held at ground, so
hold_a rises one RC delay after p has fallen with ga low, and hold_b one RC
delay after pb has fallen with gb low. The latch stays cross-coupled, since
the NOR still needs the other phase low. The plate delay is now inside the
reference, so each hold resistor only covers the margin and is the same
5 x 10 um snake as the plate delay (45.72 um, 340 kohm, into 10 fF). Every
RC node is emptied by its plate once a period, whatever the latch did
before, so a missed phase cannot repeat.

The layout keeps the cell's outline and ports: the NOR takes the column
freed by the shorter resistors, and each plate reaches its reset and NOR on
metal 4 from its output strap and on metal 3 clear of the MIMs.

The clock_driver testbench hit a false operating point of the kit's poly
resistor model at ff, 1.1 V, 0 C (an RC node at 3.8 kV at t = 0) and then a
time-step failure with the trapezoidal rule. It now goes straight to gmin
stepping and uses Gear integration, as the core and whole-circuit
testbenches do. On the unchanged driver that moved no figure by more than
0.02 ns.

5. Runs after the fix
---------------------

The table gives the clock_driver testbench (schematic) before and after the
fix, with the least nesting and the least gap in ns.

======================  ===========  ========  ===========  ========
Corner                  Nesting      Gap       Nesting      Gap
                        before       before    after        after
======================  ===========  ========  ===========  ========
tt                      5.33         17.96     4.52         11.92
ss_cold                 6.74         19.52     3.73         16.09
ff_hot                  5.16         19.87     4.66         10.98
ss_cold_high_passives   10.44        33.75     7.43         23.46
ss_hot_high_vdd         6.56         23.07     6.06         14.22
ff_cold_low_vdd         4.42         13.87     3.15         10.21
ff_hot_low_passives     3.10         10.83     2.60         6.85
======================  ===========  ========  ===========  ========

The next table gives the extracted core: the core testbench (pump-down to
-1.35 V with 400 nA, limit 50 us) and the four switch-gate margins of the
margins testbench (ga on, ga off, gb on, gb off in ns, limit 2 ns).

======================  ===========  ===========  ============================
Corner                  Core before  Core after   Margins after
                        (us)         (us)         (ns)
======================  ===========  ===========  ============================
tt                      5.73         5.72
ss_cold                 9.64         9.59         16.1, 8.7, 17.0, 9.8
ff_hot                  4.08         4.02
ss_cold_high_passives   none         8.14         20.8, 13.4, 21.7, 15.3
ss_hot_high_vdd                                   11.5, 8.5, 11.7, 8.7
ff_cold_low_vdd         7.73         7.72         9.4, 5.9, 9.9, 6.5
ff_hot_low_passives     5.02         5.01         6.0, 4.1, 6.2, 4.2
======================  ===========  ===========  ============================

The core figures before at tt, ss_cold and ff_hot are those of the last
sign-off. Before the fix the margins were 23.0, 8.6, 25.1 and 9.7 ns at
ss_cold and 12.6, 4.1, 12.9 and 4.1 ns at ff_hot_low_passives. At
ss_cold_high_passives the switch gates ga_hv and gb_hv are now high for at
least 14.9 and 13.4 ns, and at ss_cold for 25.0 and 22.6 ns.

A clock pulse of 4 ns at the first edge (clock_driver deck, schematic, at
ss_cold_high_passives and ff_hot_low_passives) left out the first ga, and
the next period had ga and gb within 0.01 ns of an undisturbed run, with no
overlap of the two. Starting the RC nodes of both hold delays high, low or
one of each changed nothing from the first clock on.

Regulate at tt with 100 nA (extracted) gave a supply current of 1.138 uA
before and 1.312 uA after. Each two-clock burst drew 3.67 pC instead of
3.64 pC, about the charge of the 6.4 fF of wiring that each plate gained in
the layout, and lowered VBB by 22.6 mV instead of 23.0 mV. The two limit
cycles that the testbench measures therefore lasted three strobe periods
each instead of four and three. Over many cycles the same burst figures
give about 1.21 uA against 1.19 uA before. At ff_hot with no load the
ripple was 46.1 mV (44.8 mV before) and at ss_cold with 300 nA 38.4 mV
(38.0 mV). The stress testbench at ff_hot with no load gave 1.761 V across
a 1.8 V device (1.759 V before), 0.720 V of body forward bias (0.721 V) and
-0.118 V on the lowest substrate n+ (-0.117 V).

The model bench moved with the repair. On commit 317e141, with the
thick level-shifter restores and the regulation bursts of that commit
(``make records``, model fitted to the extracted core), the pump-down error
was 6.7, 2.9 and 22.5 % at tt, ss_cold and ff_hot, against 1.7, 5.2 and
15.2 % in the last sign-off before it. At ff_hot the model pumps down in
4.70 us and the transistors in 6.07 us, and the fitted stage-1 line moved
from -1.66 V and 159 kohm to -1.93 V and 181 kohm. The row was already
missed at ff_hot, for the reason that the pending list gives, and it stays
there.
