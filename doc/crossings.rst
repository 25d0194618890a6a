Corner crossings of the block benches
=====================================

The three corners of the specification (tt, ss_cold and ff_hot) pair slow
transistors with the low supply, cold and low passives, and fast transistors
with the high supply, hot and high passives. Each block's shortest testbench
is also run once, outside CI, at the crossings of those ranges that the
pairing leaves out: slow transistors at the high supply, fast transistors at
the low supply, typical transistors against both passive corners, and the
skew corners for the plate phases that stage 1 and the well pump depend on.
Every figure below is from commit 317e141, with the clock driver's hold
delays started by the plates, the thick level-shifter restores and the
regulation bursts 2, 2, 3, 4, 6, 8 and 10, as ``make crossings`` runs them.
Block figures are from the schematic (``--schematic``). In those netlists
clock_driver, pump_stage1 and pump_stage2 carry no wire estimates, which
the extraction of the drawn core supplies to the whole-circuit benches, so
the pump figures of sections 3 to 5 are those of a lighter circuit than the
layout. The whole-circuit runs of section 6 simulate the extracted core,
with the divider and the comparator as schematics.

1. Crossings
------------

The crossings are corners of benches/blocks.toml, as listed below. Low
passives means low resistance and low capacitance.

=====================  =======  ======  ====  ========
Crossing               Process  Supply  Temp  Passives
=====================  =======  ======  ====  ========
ss_cold_high_vdd       ss       1.3 V   0 C   low
ss_hot_high_vdd        ss       1.3 V   70 C  high
ff_cold_low_vdd        ff       1.1 V   0 C   low
tt_low_passives        tt       1.2 V   27 C  low
tt_high_passives       tt       1.2 V   27 C  high
sf                     sf       1.2 V   27 C  typical
fs                     fs       1.2 V   27 C  typical
ss_cold_high_passives  ss       1.1 V   0 C   high
ff_hot_low_passives    ff       1.3 V   70 C  low
=====================  =======  ======  ====  ========

The same file carries tt, ss_cold and ff_hot as the specification defines
them, for the long level-shifter run and for reference. The last two
crossings part transistor speed from the passives at the other ends of the
supply and temperature ranges. ss_cold_high_passives is also a corner of
signoff/pump_core.toml, so the core's pump-down row runs there in CI.

2. Testbenches and commands
---------------------------

The shortest testbench of each block was taken by the user CPU time of one
``signoff sim`` run at tt_low_passives, on the netlists of commit fab0ea0
(clock_driver on commit 3a2e4f6).
Where two testbenches of a block came within about 5 % of each other, both
are run. stage2_startup is run at sf and fs as well, because it is the
testbench of the well pump.

============  =======================  ========  ================================
Block         Testbench                CPU time  Crossings run
============  =======================  ========  ================================
clock_driver  clock_driver             6.6 s     all nine
pump_stage1   stage1                   3.3 s     all seven
pump_stage2   level_shifter            10.3 s    the first five
pump_stage2   stage2_out               10.9 s    the first five
pump_stage2   stage2_startup           40.5 s    sf, fs
divider       divider_step             19.5 s    the first five
comparator    comparator_undecided     44.3 s    the first five
comparator    comparator_trip          46.4 s    the first five
============  =======================  ========  ================================

``make crossings`` runs every figure of this document from the project's
root: the testbenches above at their crossings, the long level-shifter run,
the core testbench at the skew corners, powerup and stress at two crossings,
stress from a settled supply at two crossings,
powerup under eight mismatch samples at ss_cold, and the runs of
section 6.2 (core, powerup and margins where transistors and passives
part). The
option -j sets only how many runs go in parallel. Each long level-shifter
run takes about 12 CPU-min.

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
the driver stops with p low. A switch phase is taken at the driver output
and must rise only once its plate is above 90 %; the budget itself is set
at the stage-2 switch gates (section 6.2).

=====================  ========  ======  =======  =======  =======  ======
Crossing               Plates    Gap     Nesting  Edge     Stopped  Result
=====================  ========  ======  =======  =======  =======  ======
Target                 0.5       >= 3    >= 2              1
ss_cold_high_vdd       0.467     10.2    3.58     2.02     1        pass
ss_hot_high_vdd        0.590     14.2    6.06     2.11     1        pass
ff_cold_low_vdd        0.469     10.2    3.15     2.42     1        pass
tt_low_passives        0.536     9.60    3.36     2.08     1        pass
tt_high_passives       0.537     14.8    5.93     2.08     1        pass
sf                     0.402     10.5    3.05     2.52     1        pass
fs                     0.633     12.4    4.80     2.38     1        pass
ss_cold_high_passives  0.376     23.5    7.43     5.01     1        pass
ff_hot_low_passives    0.597     6.85    2.60     1.58     1        pass
=====================  ========  ======  =======  =======  =======  ======

The plate crossing is a share of vdda, and times are in ns. It has no
tolerance of its own. It moves farthest at sf (0.40) and fs (0.63), where the
core testbench pumps as well as at tt (section 5), so it is marked as met.

Each hold delay is the plate delay's own RC, started when its plate
falls, so gap and nesting track the plates at every crossing. The least
nesting is 2.60 ns at ff_hot_low_passives. The testbench runs the
schematic, which lacks the 4.3 fF of wiring on each hold RC node, so the
clock driver is judged on the extracted core as well (section 6.2).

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
stiff plates on nodes that carry no wire estimate. The whole circuit, with
the extracted core, gives 1.574 V at the same crossing
(section 6). At ss_cold_high_vdd the margin is 1 mV.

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
ss_cold_high_vdd  0.991    0.709    0.108    1.100    0.741    0.201    pass
ss_hot_high_vdd   0.920    0.604    0.091    1.009    0.637    0.206    pass
ff_cold_low_vdd   1.073    0.764    0.092    1.211    0.799    0.183    pass
tt_low_passives   0.978    0.682    0.101    1.088    0.715    0.194    pass
tt_high_passives  0.976    0.684    0.101    1.082    0.717    0.195    pass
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
ss_cold_high_vdd  5.78      -2.463  10.4    4.24     0.184    pass
ss_hot_high_vdd   7.47      -2.488  10.4    4.35     0.152    pass
ff_cold_low_vdd   3.68      -2.084  10.4    4.18     0.158    pass
tt_low_passives   4.73      -2.272  10.4    4.27     0.173    pass
tt_high_passives  6.11      -2.299  10.4    4.27     0.138    pass
================  ========  ======  ======  =======  =======  ======

The gap and nesting here are the source spacing less the shifter delay, so
they show only that the shifter stays fast. The dip belongs to the item that
the pending list holds for the flying nodes against PW2 (wells).

The stage2_startup testbench pumps an open 20 pF output from 0 V with VNEG1
ramped to -vdda. It prints the open-circuit VBB and PW2 after 20 us and the
time at which VBB passes -1.6 V.

========  ========  ========  ========  ======
Crossing  VBB (V)   PW2 (V)   -1.6 V    Result
                              (us)
========  ========  ========  ========  ======
Target    <= -1.6
sf        -2.388    -2.297    4.51      pass
fs        -2.387    -2.269    4.56      pass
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
ss_cold_high_vdd  117.5     5.25      pass
ss_hot_high_vdd   86.9      7.75      pass
ff_cold_low_vdd   117.5     5.25      pass
tt_low_passives   117.5     5.25      pass
tt_high_passives  86.9      8.25      pass
================  ========  ========  ======

The current depends on the resistor corner alone and equals that of ss_cold
(low) and ff_hot (high). The settling at ss_cold_high_vdd was 245 ns on the
netlists of commit fab0ea0; the doubled speed-up capacitors and comparator
replica of the failure note on the divider tap load bring it to 5.25 ns.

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
ss_cold_high_vdd  10.05     0          1     8.42        -0.058     miss
ss_hot_high_vdd   8.11      0          1     7.15        -0.059     miss
ff_cold_low_vdd   16.99     0          1     34.36       -0.051     miss
tt_low_passives   10.06     0          1     9.82        -0.059     miss
tt_high_passives  10.54     0          1     19.72       -0.058     miss
================  ========  =========  ====  ==========  =========  ======

The comparator_trip testbench sweeps VBB across the set point through the
divider, one strobe a microsecond and 0.5 mV at the tap from one strobe to
the next, and prints the trip point at the tap, the offset between the
comparator's own inputs, the trip shift from kickback, the number of extra
decision changes and the lowest n+ node in the substrate (mV unless marked).

================  ========  ========  ========  ======  =========  ======
Crossing          Trip      Offset    Kickback  Dither  Lowest n+  Result
                                                        (V)
================  ========  ========  ========  ======  =========  ======
Target                                <= 3      0       >= 0
ss_cold_high_vdd  -0.226    0.126     0.378     0       -0.081     miss
ss_hot_high_vdd   -0.624    -0.263    0.361     0       -0.072     miss
ff_cold_low_vdd   0.024     0.358     0.346     2       -0.051     miss
tt_low_passives   -0.476    -0.126    0.370     0       -0.072     miss
tt_high_passives  -0.124    0.218     0.349     0       -0.066     miss
================  ========  ========  ========  ======  =========  ======

Every decision figure is met except the dither at ff_cold_low_vdd. There the
downward sweep read one extra 1 and 0 within one 0.5 mV step of the trip
(trip down at +0.124 mV, trip up at -0.075 mV, so the two sweeps cross).
The same deck run by ngspice outside ``signoff sim`` gave no dither and a
trip one step lower, so the decision within a quarter of a step of balance
is at the resolution of the simulation. It is also below the comparator's
noise estimate of 0.31 to 0.49 mV rms (README), with which the loop meets
its ripple row (design review of the first build, T7). The miss stands in
signoff/pending (crossings). The lowest n+ node, 51 to 81 mV below ground
on the latch nodes set, clear and hold, is part of the substrate row, which
stands in signoff/pending with its figure from the stress bench.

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
ss_cold           12 us   1.77       -0.478    -1.70      -1.772  -0.826  pass
ss_cold           50 us   1.77       -0.478    -1.56      -1.822  -0.851  pass
ss_cold_high_vdd  12 us   0.85       -0.552    -0.63      -2.058  -0.907  pass
ss_cold_high_vdd  50 us   0.85       -0.552    -0.58      -2.092  -0.925  pass
================  ======  =========  ========  =========  ======  ======  ======

The cascode gate does not drift. Its kicked level is the same at 12 us and
at 50 us within a millivolt and its rest level within 0.2 mV, and the rise
delay does not move, against the 3 ns of the design review of the
architecture (R2, R10).

5. Core at the skew corners
---------------------------

The plate crossing moves farthest at the skew corners, so the core testbench
(pump_core clocked continuously at 10 MHz into 20 pF and 400 nA, schematic)
was run at sf and fs with tt as reference. The table
gives the pump-down to -1.35 V and the open-circuit levels.

========  =============  ============  ============
Corner    Pump-down      Open VBB      Open VNEG1
          (us)           (V)           (V)
========  =============  ============  ============
tt        5.61           -2.342        -1.146
sf        5.56           -2.343        -1.146
fs        6.37           -2.347        -1.152
========  =============  ============  ============

Stage 1 and the well pump work at both skew corners. The pump-down at fs is
13 % longer than at tt and far inside the 50 us of the specification.

6. Whole circuit at crossings, extracted core
---------------------------------------------

6.1 High supply
~~~~~~~~~~~~~~~

The design review of the first build (T4) asks for the pump-down overshoot
at ss transistors, 1.3 V, 70 C and high passives, and the stress of the
1.8 V devices is largest at the high supply. powerup and stress were
therefore run at ss_hot_high_vdd and ss_cold_high_vdd, with no load and with
300 nA, on the extracted core (benches/whole.toml). The table gives the worst
over the two loads.

=====================================  ========  ===============  ================  ======
Figure                                 Limit     ss_hot_high_vdd  ss_cold_high_vdd  Result
=====================================  ========  ===============  ================  ======
Pump-down to -1.35 V (us)              <= 50     5.47             7.42              pass
Lowest VBB from power-up (V)           >= -1.65  -1.541           -1.534            pass
Final VBB error (mV)                   <= 150    41.2             29.9              pass
vbb_ok rise after VBB is in band (us)  >= 0      10.5             12.7              pass
vbb_ok falls after its first rise      0         0                0                 pass
Largest pair of a 1.8 V device (V)     <= 1.98   1.574            1.602             pass
Largest body forward bias (V)          listed    0.711            0.808
Lowest substrate n+ (V)                >= 0      -0.104           -0.149            miss
=====================================  ========  ===============  ================  ======

The forward bias is that of the stage-2 input switch at the first plate
edges (2.36 us), which the pending list holds (wells). The lowest substrate
n+ is the plate net pb at ss_cold_high_vdd (2.81 us) and the middle node of
the clock driver's phase-B NAND stack at ss_hot_high_vdd; the note on the
plate net below ground gives the cause, and the substrate row stands in
signoff/pending. The largest pair is that of a stage-1 device at
ss_hot_high_vdd and of the comparator's strobe delay at ss_cold_high_vdd.

The same stress from a settled supply (stress_settled, operating point at
full supply, controller released at 1 us, 300 nA) gives the figures below.
benches/whole.toml judges the largest pair at these two crossings
(crossing_stress_settled).

=====================================  ========  ================  ================  ======
Figure                                 Limit     ss_cold_high_vdd  ff_cold_high_vdd  Result
=====================================  ========  ================  ================  ======
Largest pair of a 1.8 V device (V)     <= 1.98   1.624             1.705             pass
Largest body forward bias (V)          listed    0.864             0.892
Lowest substrate n+ (V)                >= 0      -0.149            -0.128            miss
=====================================  ========  ================  ================  ======

ff_cold_high_vdd is fast transistors at 1.3 V and 0 C with high passives.

Powerup was also run under eight mismatch samples at ss_cold with 300 nA
(startup_mismatch). Every sample started and regulated: pump-down 11.74 to
13.08 us (sigma 0.46 us), vbb_ok 20.2 to 22.8 us after VBB entered the band,
final error 24.6 to 45.8 mV, no vbb_ok fall, lowest VBB -1.558 V.

6.2 Transistor speed against passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock driver's delays are poly RC and its logic is not, so the whole
circuit was run where the two part: slow transistors with high passives and
fast transistors with low passives, each at both ends of the supply and
temperature ranges. benches/whole.toml holds rows on the pump-down
(crossing_pumpdown) and on the four switch-gate margins at these crossings.
The runs are ``signoff sim benches/whole.toml powerup --corner C --at
iload=L`` with no load and with 300 nA, and the table gives the worst over
the two loads.

=====================================  ========  ===========  ===========  ==========  ===========  ======
Figure                                 Limit     ss, 1.1 V,   ss, 1.3 V,   ff, 1.1 V,  ff, 1.3 V,   Result
                                                 0 C, high    70 C, high   0 C, low    70 C, low
=====================================  ========  ===========  ===========  ==========  ===========  ======
Pump-down to -1.35 V (us)              <= 50     10.24        5.47         9.72        6.36         pass
Lowest VBB from power-up (V)           >= -1.65  -1.530       -1.541       -1.530      -1.529       pass
Final VBB error (mV)                   <= 150    28.3         41.2         26.8        27.6         pass
vbb_ok rise after VBB is in band (us)  >= 0      18.2         10.5         16.6        14.7         pass
vbb_ok falls after its first rise      0         0            0            0           0            pass
=====================================  ========  ===========  ===========  ==========  ===========  ======

The margins run (``signoff sim benches/whole.toml margins``, in pump-down,
no load) measures the four switch-gate margins on the real path, from the
plate edges p and pb to ga_hv and gb_hv at the stage-2 switch gates. The
table gives them in ns, against 2 ns.

=====================  =====  ======  =====  ======
Corner                 ga on  ga off  gb on  gb off
=====================  =====  ======  =====  ======
ss_cold                16.2   8.7     17.1   9.8
ss_cold_high_passives  20.9   13.4    21.7   15.2
ss_hot_high_vdd        11.6   8.5     11.7   8.7
ff_cold_low_vdd        9.4    5.9     9.9    6.5
ff_hot_low_passives    6.0    4.1     6.2    4.2
=====================  =====  ======  =====  ======

The off-edges follow the plate delay and the on-edges the plates
themselves. The core testbench (``benches/whole.toml core``, 400 nA)
pumped down in 7.72 us at ff_cold_low_vdd and 5.01 us at
ff_hot_low_passives, and in 8.14 us at ss_cold_high_passives
(signoff/pump_core.toml).

7. Open items
-------------

No crossing run stops a block. The crossings leave the following items
open.

- comparator_trip reads one extra 1 and 0 at ff_cold_low_vdd within one
  step of its trip (section 3.5), listed in signoff/pending (crossings).
- stage1 prints 2.024 V across A and B at ss_hot_high_vdd, at the first plate
  edge of its own start, on a netlist without wire estimates. The whole
  circuit at that crossing, with the extracted core, stays at 1.574 V.
- The comparator's latch nodes dip 51 to 81 mV below ground at every
  crossing, and in the whole circuit pb and the clock driver's NAND stacks
  reach -0.10 to -0.15 V (substrate row, pending).
- The block testbenches run schematics without wire estimates; the block
  crossings have not been run on the extracted core, only core, powerup,
  stress and margins have. The clock_driver testbench lacks the wiring of
  the hold RC nodes (section 3.1).
