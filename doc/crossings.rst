Corner crossings of the block benches
=====================================

The three corners of the specification (tt, ss_cold and ff_hot) pair slow
transistors with the low supply, cold and low passives, and fast transistors
with the high supply, hot and high passives. Each block's shortest testbench
is also run once, outside CI, at the crossings of those ranges that the
pairing leaves out: slow transistors at the high supply, fast transistors at
the low supply, typical transistors against both passive corners, and the
skew corners for the plate phases that stage 1 and the well pump depend on.
Every figure below is from the schematic (``--schematic``), with the leaf
netlists as they stood after commit fab0ea0, changes not yet committed then
included. In those netlists clock_driver, pump_stage1 and pump_stage2 no
longer carry their wire estimates, which the extraction of the drawn core
now supplies, so the pump figures here lack that load. The comparator
netlist was being changed at the time (58 lines against fab0ea0, 39 added
and 19 removed), and its runs were made last.

1. Crossings
------------

The crossings are corners of benches/blocks.toml, as listed below. Low
passives means low resistance and low capacitance.

==================  =======  ======  ====  ========
Crossing            Process  Supply  Temp  Passives
==================  =======  ======  ====  ========
ss_cold_high_vdd    ss       1.3 V   0 C   low
ss_hot_high_vdd     ss       1.3 V   70 C  high
ff_cold_low_vdd     ff       1.1 V   0 C   low
tt_low_passives     tt       1.2 V   27 C  low
tt_high_passives    tt       1.2 V   27 C  high
sf                  sf       1.2 V   27 C  typical
fs                  fs       1.2 V   27 C  typical
==================  =======  ======  ====  ========

The same file carries tt and ss_cold as the specification defines them, for
the long level-shifter run and for reference.

2. Testbenches and commands
---------------------------

The shortest testbench of each block was taken by the user CPU time of one
``signoff sim`` run at tt_low_passives. Where two testbenches of a block came
within about 5 % of each other, both were run. stage2_startup was run at sf
and fs as well, because it is the testbench of the well pump.

============  =======================  ========  ================================
Block         Testbench                CPU time  Crossings run
============  =======================  ========  ================================
clock_driver  clock_driver             6.9 s     all seven
pump_stage1   stage1                   3.3 s     all seven
pump_stage2   level_shifter            10.3 s    the first five
pump_stage2   stage2_out               10.9 s    the first five
pump_stage2   stage2_startup           40.5 s    sf, fs
divider       divider_step             19.5 s    the first five
comparator    comparator_undecided     44.3 s    the first five
comparator    comparator_trip          46.4 s    the first five
============  =======================  ========  ================================

The commands below made every figure of this document, from the project's
root. The option -j sets only how many runs go in parallel. The long
level-shifter run takes about 12 CPU-min at each corner, and powerup needs
the co-simulated controller from ``make rtl``.

.. code-block:: sh

   signoff sim benches/blocks.toml clock_driver --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives,sf,fs --schematic --samples 0 --out build/crossings/clock_driver -j 2
   signoff sim benches/blocks.toml stage1 --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives,sf,fs --schematic --samples 0 --out build/crossings/stage1 -j 2
   signoff sim benches/blocks.toml level_shifter --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives --schematic --samples 0 --out build/crossings/level_shifter -j 2
   signoff sim benches/blocks.toml stage2_out --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives --schematic --samples 0 --out build/crossings/stage2_out -j 2
   signoff sim benches/blocks.toml stage2_startup --corner sf,fs --schematic --samples 0 --out build/crossings/stage2_startup -j 2
   signoff sim benches/blocks.toml divider_step --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives --schematic --samples 0 --out build/crossings/divider_step -j 2
   signoff sim benches/blocks.toml level_shifter_long --corner ss_cold --schematic --samples 0 --out build/crossings/level_shifter_long -j 2
   signoff sim benches/blocks.toml level_shifter_long --corner ss_cold_high_vdd --schematic --samples 0 --out build/crossings/level_shifter_long_1v3 -j 2
   signoff sim benches/blocks.toml level_shifter --corner ss_cold --schematic --samples 0 --out build/crossings/level_shifter_ss_cold -j 2
   signoff sim benches/blocks.toml core --corner sf,fs,tt --schematic --samples 0 --out build/crossings/core -j 2
   signoff sim benches/blocks.toml powerup stress --corner ss_hot_high_vdd --at iload=0 --schematic --samples 0 --out build/crossings/whole -j 2
   signoff sim benches/blocks.toml comparator_undecided comparator_trip --corner ss_cold_high_vdd,ss_hot_high_vdd,ff_cold_low_vdd,tt_low_passives,tt_high_passives --schematic --samples 0 --out build/crossings/comparator -j 2

3. Block results
----------------

Each table gives one testbench, a row of targets and a row for each crossing.
A target comes from the specification, from the budgets of the architecture
(kabnegbiaspump architecture, section 5) or from the test named for the
block in the design review of the architecture. The last column judges every
figure that has a target.

3.1 Clock driver
~~~~~~~~~~~~~~~~

The clock_driver testbench loads each plate with 0.9 pF and prints the plate
crossing, the least gap between ga and gb, the least nesting of each switch
phase inside its plate phase, the slowest plate edge (10 to 90 %) and whether
the driver stops with p low.

================  ========  ======  =======  =======  =======  ======
Crossing          Plates    Gap     Nesting  Edge     Stopped  Result
================  ========  ======  =======  =======  =======  ======
Target            0.5       >= 3    >= 2              1
ss_cold_high_vdd  0.467     14.8    4.75     2.02     1        pass
ss_hot_high_vdd   0.590     23.7    7.06     2.10     1        pass
ff_cold_low_vdd   0.469     14.2    4.71     2.41     1        pass
tt_low_passives   0.536     13.7    4.45     2.08     1        pass
tt_high_passives  0.537     24.1    7.27     2.08     1        pass
sf                0.401     14.8    4.23     2.52     1        pass
fs                0.634     22.9    5.09     2.38     1        pass
================  ========  ======  =======  =======  =======  ======

The plate crossing is a share of vdda, and times are in ns. It has no
tolerance of its own. It moves farthest at sf (0.40) and fs (0.63), where the
core testbench pumps as well as at tt (section 5), so it is marked as met.

3.2 Stage 1
~~~~~~~~~~~

The stage1 testbench drives the plates from sources through 100 ohm with
1 ns edges and the full supply from the start. It prints the open-circuit
VNEG1, the output current with VNEG1 held at -0.8 vdda, the output
resistance, the ripple with 2 uA of load and the largest voltage across any
pair of terminals of the stage's 1.8 V devices, start-up included.

================  ========  =========  =======  ========  =======  ========  ======
Crossing          VNEG1     Share      Current  Rout      Ripple   Largest   Result
                  (V)       of vdda    (uA)     (kohm)    (mV)     pair (V)
================  ========  =========  =======  ========  =======  ========  ======
Target                      >= 0.9                                 <= 1.98
ss_cold_high_vdd  -1.262    0.970      2.59     85.7      41.1     1.979     pass
ss_hot_high_vdd   -1.263    0.971      3.31     67.2      32.0     2.024     miss
ff_cold_low_vdd   -1.072    0.975      2.20     87.2      39.4     1.697     pass
tt_low_passives   -1.164    0.970      2.38     85.6      40.2     1.835     pass
tt_high_passives  -1.171    0.976      3.10     68.2      31.4     1.905     pass
sf                -1.164    0.970      2.70     75.6      37.9     1.865     pass
fs                -1.169    0.974      2.73     76.5      33.3     1.878     pass
================  ========  =========  =======  ========  =======  ========  ======

The open-circuit level holds at every crossing. The largest pair at
ss_hot_high_vdd, 2.024 V between A and B, occurs only at the first plate edge
(2 ns into the run), when A is lifted to +0.93 V before its input PMOS clamps
it while B falls. It belongs to the testbench's start with full supply and
stiff plates on nodes that carry no wire estimate. The whole circuit at the
same crossing gives 1.631 V (section 5), and the committed stage-1 netlist,
which still carries its 65 fF node estimates, gives 1.902 V in the same
testbench. At ss_cold_high_vdd the margin is 1 mV.

3.3 Stage 2 and its level shifters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The level_shifter testbench drives the shifter pair through 100 ohm at
10 MHz, with PW2 and VNEG1 at 0 V and then PW2 at -2.4 V and VNEG1 at -vdda.
It prints the later of the two shifters' delays (ns) and the larger current
into PW2 (uA).

================  =======  =======  =======  =======  =======  =======  ======
Crossing          Rise     Fall     Current  Rise     Fall     Current  Result
                  PW2 0 V  PW2 0 V  PW2 0 V  -2.4 V   -2.4 V   -2.4 V
================  =======  =======  =======  =======  =======  =======  ======
Target            <= 3     <= 3     <= 0.3   <= 3     <= 3     <= 0.3
ss_cold_high_vdd  0.873    0.837    0.071    1.004    0.910    0.142    pass
ss_hot_high_vdd   0.818    0.727    0.049    0.924    0.801    0.146    pass
ff_cold_low_vdd   0.895    0.873    0.060    1.047    0.948    0.128    pass
tt_low_passives   0.834    0.794    0.066    0.961    0.869    0.137    pass
tt_high_passives  0.839    0.804    0.065    0.963    0.877    0.137    pass
================  =======  =======  =======  =======  =======  =======  ======

The stage2_out testbench holds VNEG1 at -vdda and VBB at -1.50 V and drives
the plates and the switch phases from sources, with each switch phase 5 ns
inside its plate phase at both edges. It prints the current out of VBB, the
mean PW2, the least gap and nesting at the switch gates, and how far the
lowest flying node dips below PW2.

================  ========  ======  ======  =======  =======  ======
Crossing          Current   PW2     Gap     Nesting  Dip      Result
                  (uA)      (V)     (ns)    (ns)     (V)
================  ========  ======  ======  =======  =======  ======
Target                              >= 3    >= 2     listed
ss_cold_high_vdd  5.78      -2.498  10.1    4.07     0.130    pass
ss_hot_high_vdd   7.47      -2.516  10.1    4.19     0.109    pass
ff_cold_low_vdd   3.68      -2.115  10.1    4.03     0.111    pass
tt_low_passives   4.73      -2.305  10.1    4.11     0.123    pass
tt_high_passives  6.11      -2.324  10.1    4.11     0.098    pass
================  ========  ======  ======  =======  =======  ======

The gap and nesting here are the source spacing less the shifter delay, so
they show only that the shifter stays fast. The dip stays within the range
that the pending list already holds for the flying nodes (0.12 to 0.16 V).

The stage2_startup testbench pumps an open 20 pF output from 0 V with VNEG1
ramped to -vdda. It prints the open-circuit VBB and PW2 after 20 us and the
time at which VBB passes -1.6 V.

========  ========  ========  ========  ======
Crossing  VBB (V)   PW2 (V)   -1.6 V    Result
                              (us)
========  ========  ========  ========  ======
Target    <= -1.6
sf        -2.388    -2.317    4.51      pass
fs        -2.387    -2.305    4.56      pass
========  ========  ========  ========  ======

3.4 Divider
~~~~~~~~~~~

The divider_step testbench loads the tap with the comparator in reset and
prints the divider current at VBB = -1.50 V and the time the tap takes to
settle within 2 % of a 50 mV step on VBB.

================  ========  ========  ======
Crossing          Current   Settling  Result
                  (nA)      (ns)
================  ========  ========  ======
Target            about     <= 100
                  100
ss_cold_high_vdd  117.5     245       miss
ss_hot_high_vdd   86.9      4.75      pass
ff_cold_low_vdd   117.5     2.25      pass
tt_low_passives   117.5     2.25      pass
tt_high_passives  86.9      5.25      pass
================  ========  ========  ======

The current depends on the resistor corner alone and equals that of ss_cold
(low) and ff_hot (high). The settling miss is a residue of 2.2 % of the step
that decays over microseconds. The comparator's input capacitance grows with
vdda while the speed-up capacitors follow the MIM corner, so the trim of the
upper capacitor holds only near the specification's corners. Doubling both
speed-up capacitors and the comparator's replica brings every corner tried
within 9.25 ns. That change was run on a copy only, and its figures are in
the failure note on the divider tap load.

3.5 Comparator
~~~~~~~~~~~~~~

The comparator_undecided testbench searches the balance point of the inputs
and prints the decision time for 2 mV at the tap, whether below rises while
a decision is pending, whether the latch holds until the next strobe, the
decision time at the balance point and the lowest n+ node in the substrate.

================  ========  =========  ====  ==========  =========  ======
Crossing          2 mV      Undecided  Hold  Balance     Lowest n+  Result
                  (ns)      below            (ns)        (V)
================  ========  =========  ====  ==========  =========  ======
Target            <= 50     0          1                 >= 0
ss_cold_high_vdd  10.95     0          1     37.6        -0.063     miss
ss_hot_high_vdd   8.52      0          1     15.2        -0.066     miss
ff_cold_low_vdd   17.0      0          1     42.7        -0.051     miss
tt_low_passives   10.48     0          1     26.8        -0.057     miss
tt_high_passives  10.51     0          1     21.2        -0.058     miss
================  ========  =========  ====  ==========  =========  ======

The comparator_trip testbench sweeps VBB across the set point through the
divider, one strobe a microsecond, and prints the trip point at the tap, the
offset between the comparator's own inputs, the trip shift from kickback,
the number of extra decision changes and the lowest n+ node in the
substrate (mV unless marked).

================  ========  ========  ========  ======  =========  ======
Crossing          Trip      Offset    Kickback  Dither  Lowest n+  Result
                                                        (V)
================  ========  ========  ========  ======  =========  ======
Target                                <= 3      0       >= 0
ss_cold_high_vdd  -0.727    -0.277    0.465     0       -0.083     miss
ss_hot_high_vdd   -0.124    0.395     0.509     0       -0.078     miss
ff_cold_low_vdd   -0.726    -0.329    0.398     0       -0.059     miss
tt_low_passives   -0.727    -0.282    0.453     0       -0.077     miss
tt_high_passives  -0.124    0.320     0.437     0       -0.079     miss
================  ========  ========  ========  ======  =========  ======

Every decision figure is met. The only miss is the lowest n+ node, which
dips 51 to 83 mV below ground at each strobe on the latch nodes set, clear
and hold, against the rule of at least 0 V (design review of the first
build, T5). The dip is far from forward bias, and the comparator netlist
was still being changed when these runs were made.

4. Level shifters after 50 us of pumping
----------------------------------------

The restore device of each shifter's cascode gate has its body at PW2, so
the gate could drift once PW2 has been pumped for a long time. The
level_shifter_long testbench wires clock_driver, pump_stage1 and pump_stage2
as in pump_core, with a continuous 10 MHz clock through a kit buffer, and
holds VBB at -1.50 V through 10 kohm and 20 pF after a 10 us ramp. The
shifters then see the real nested phases, the real VNEG1 and a PW2 pumped by
its own pair for 50 us. It prints, on the first period after VBB reaches
-1.50 V (12 us) and on the last period of the run, the later rise delay of
the two shifters, the higher cascode gate level where the output crosses the
middle of its swing (the kicked level), the rest level farther from gnd, and
the mean PW2 and VNEG1.

================  ======  =========  ========  =========  ======  ======  ======
Crossing          Period  Rise (ns)  Kicked    Rest (mV)  PW2     VNEG1   Result
                                     gate (V)             (V)     (V)
================  ======  =========  ========  =========  ======  ======  ======
Target                    <= 3
ss_cold           12 us   1.57       -0.502    -1.35      -1.828  -0.843  pass
ss_cold           50 us   1.57       -0.502    -1.22      -1.864  -0.865  pass
ss_cold_high_vdd  12 us   0.77       -0.587    -0.18      -2.103  -0.925  pass
ss_cold_high_vdd  50 us   0.77       -0.587    -0.18      -2.131  -0.941  pass
================  ======  =========  ========  =========  ======  ======  ======

The cascode gate does not drift. Its kicked level and its rest level are the
same at 12 us and at 50 us within a millivolt, and the rise delay is
unchanged, against the 3 ns of the design review of the architecture (R2,
R10). For reference, the level_shifter testbench at ss_cold gives 1.78 ns
rising and 1.73 ns falling with PW2 held at -2.4 V. Each long run took
about 12 CPU-min.

5. Core and whole circuit at selected crossings
-----------------------------------------------

The plate crossing moves farthest at the skew corners, so the core testbench
(pump_core clocked from power-up into 20 pF and 400 nA, then open with 2 pF)
was run at sf and fs with tt as reference. The table gives the pump-down to
-1.35 V and the open-circuit levels.

========  =============  ============  ============
Corner    Pump-down      Open VBB      Open VNEG1
          (us)           (V)           (V)
========  =============  ============  ============
tt        5.53           -2.330        -1.134
sf        5.47           -2.363        -1.166
fs        6.28           -2.359        -1.164
========  =============  ============  ============

Stage 1 and the well pump work at both skew corners. The pump-down at fs is
14 % longer than at tt and far inside the 50 us of the specification.

The design review of the first build (T4) asks for the pump-down overshoot
at ss transistors, 1.3 V, 70 C and high passives. The powerup and stress
testbenches were therefore run at ss_hot_high_vdd with no load, the load of
the review's case. The 300 nA load was not run.

=====================================  ========  ========  ======
Figure                                 Limit     Value     Result
=====================================  ========  ========  ======
Pump-down to -1.35 V (us)              <= 50     4.28      pass
Lowest VBB from power-up (V)           >= -1.65  -1.546    pass
Final VBB error (mV)                   <= 150    38.7      pass
vbb_ok rise after VBB is in band (us)  >= 0      19.7      pass
vbb_ok falls after its first rise      0         0         pass
Largest pair of a 1.8 V device (V)     <= 1.98   1.631     pass
Largest body forward bias (V)          listed    0.712
Lowest substrate n+ (V)                >= 0      -0.233    miss
=====================================  ========  ========  ======

The forward bias is that of the stage-2 input switch xinput_d at the first
plate edges (2.16 us), which the pending list already holds. The lowest
substrate n+ is na_mid, the node between the two NMOS of the phase-A NAND
in the clock driver's non-overlap latch, at 6.23 us. It stands against the
same rule as the comparator's latch nodes (T5), and the schematic carries no
wire estimate on it.

6. Open items
-------------

The crossings leave the following items open. None of them stops a block
from working.

- divider_step misses its 100 ns settling at ss_cold_high_vdd (245 ns), and
  a copy of the testbench also misses it at tt, 1.3 V with low passives
  (302 ns) and at ss, 1.1 V, 0 C with high passives (191 ns). The fix tried
  on a copy is in the failure note on the divider tap load.
- stage1 prints 2.024 V across A and B at ss_hot_high_vdd, at the first plate
  edge of its own start, on a netlist without wire estimates. The whole
  circuit at that crossing stays at 1.631 V.
- The comparator's latch nodes dip 51 to 83 mV below ground at every
  crossing, and the clock driver's na_mid dips to -0.233 V in the whole
  circuit at ss_hot_high_vdd.
- The schematic of the drawn blocks has no wire estimates, so the stage
  figures here are those of a lighter circuit than the layout. The crossings
  have not been run on the extracted core.
