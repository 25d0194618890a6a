# kabnegbiaspump

kabnegbiaspump is a regulated negative body-bias generator on SKY130 for the always-on retention domain of a
microcontroller. From a 1.1 to 1.3 V supply it holds the deep-n-well p-well of the retention SRAM and logic at
-1.50 V, drawing about a microampere. Two cross-coupled hybrid pump stages run in cascade: stage 1 makes a rail
VNEG1 near -VDD, and stage 2 precharges its flying nodes from VNEG1, so its output can approach -2VDD. A 2:1 poly
divider from the 0.75 V reference puts its tap at 0 V when VBB = -1.50 V, a PMOS-input StrongARM comparator
compares the tap with ground, and a burst controller strobes it every tenth clock and passes bursts of the 10 MHz
clock to the pump while VBB is above the set point.

```
clk 10 MHz --> burst_ctrl --pump_clk--> clock_driver --p, pb--> pump_stage1 --VNEG1--> pump_stage2 --> VBB
                 ^    |                      |   ga, gb ----------------------------------^          |
                 |    +--strobe, coarse--> comparator <--tap-- divider (VREF, VBB) <-----------------+
                 +------below---------+                                        vbb_ok <-- burst_ctrl
```

The clock driver and both stages form the pump core, which is drawn in Magic from the kit's device generators
(section 4). Every whole-circuit bench simulates its extracted netlist.

## 1. Results

The table gives the figures of the whole circuit from `signoff run signoff/kabnegbiaspump.toml`, run by `.ci/run`
on a clean clone of commit 9f87445 (SIGNOFF OPEN: every row met except model_agreement at ff_hot and the substrate
row, both on the pending list). The pump core is the extracted layout (capacitance only); the divider and the
comparator are schematics, and burst_ctrl is co-simulated in Icarus, so signoff labels each status "met on the
schematic". Each cell gives the worst value over loads of 0 and 300 nA, and at 100 nA where the row names it
(supply current, final error at tt). The mismatch rows use 16 fixed-seed samples at each corner and load, and their
figure is the mean plus or minus three sigma. The long-regulation ripple comes from `make ripple` on commit
317e141, which has the same circuit and logic, outside CI. doc/datasheet.md gives every row with its margin.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VBB highest in regulation (V) | at most -1.35 | -1.481 | -1.475 | -1.486 | regulate |
| VBB lowest in regulation (V) | at least -1.65 | -1.530 | -1.525 | -1.543 | regulate |
| VBB highest, mismatch mean + 3 sigma (V) | at most -1.35 | -1.441 | -1.445 | -1.448 | regulate, 16 samples |
| VBB lowest, mismatch mean - 3 sigma (V) | at least -1.65 | -1.558 | -1.556 | -1.575 | regulate, 16 samples |
| Ripple, peak to peak, at least 120 us with comparator noise, 300 nA (mV) | at most 80 | 53.9 | 61.5 | 62.2 | regulate_long (`make ripple`) |
| Ripple, peak to peak, two limit cycles after the landing (mV) | at most 80 | 36.5 | 50.6 | 50.4 | regulate |
| Analog supply current, 100 nA load (uA) | at most 2.6, stretch 1.2 | 1.151 | | | regulate |
| Pump-down from 0 V to -1.35 V (us) | at most 50, stretch 25 at ss_cold | 7.22 | 12.23 | 6.17 | powerup |
| vbb_ok rise after VBB enters the band (us) | at least 0 | 15.7 | 15.5 | 13.7 | powerup |
| Final VBB error from power-up (mV) | at most 150 | 27.9 (25.9 at 100 nA) | 29.5 | 41.7 | powerup |
| Lowest VBB from power-up (V) | at least -1.65 | -1.537 | -1.530 | -1.542 | powerup |
| Lowest VBB at the worst position of the crossing (V) | at least -1.65 | | | -1.530 | overshoot, pump clock held 0 to 7 clocks, no load |
| Largest voltage across a 1.8 V device (V) | at most 1.98 | 1.454 | 1.337 | 1.641 | stress |
| Largest voltage across a 1.8 V device, start from a settled supply, 300 nA (V) | at most 1.98 | 1.518 | 1.336 | 1.642 | stress_settled |
| Lowest n+ diffusion in the substrate (V) | at least 0 | -0.120 | -0.132 | -0.118 | stress, missed, pending |
| Model pump-down error against transistors (%) | at most 15 | 6.72 | 2.86 | 22.54 | model, missed at ff_hot, pending |
| vbb_ok rise after VBB enters the band, model (us) | at least 0 | 15.3 | 17.6 | 12.2 | model |
| Comparator trip at the tap, fitted (mV) | -2 to 2 | -0.28 | -0.44 | -0.97 | model |
| Failed checks of the logic testbench | 0 | 0 | | | logic (Icarus, model at tt) |
| Unknown outputs after reset | 0 | 0 | | | logic |
| Routing, DRC and antenna violations of burst_ctrl | 0 | 0 | | | flow |
| Setup / hold slack of burst_ctrl, slow and fast corners (ns) | at least 0 | 41.33 / 0.110 | | | flow |

The ripple and the supply current of regulate are taken over the two whole limit cycles that follow the landing
from -1.40 V, and the highest and lowest VBB from the landing to the end of those cycles, where the run ends.
Longer regulation reaches larger bursts than that window holds, so the ripple row is also judged by
regulate_long: 160 us of regulation with the comparator's noise estimate as a seeded offset on every decision,
the ripple taken over whole limit cycles of at least 120 us after the landing (row ripple_long of
benches/whole.toml, section 1.1). In regulation the bursts after a below = 1 are two clocks twice before they
grow, so a single noisy 0 at the set point steps VBB by two clocks, not four (section 2).

The same run gave SIGNOFF PASS for signoff/pump_core.toml (DRC, LVS, extraction, the core pump-down row at its
four corners and the layout fault), and the three planted faults of signoff/kabnegbiaspump.toml
(divider_long_unit, comparator_pair_unequal, vbb_ok_early_arm) were each caught. `.ci/run` took 1936 s of wall
time on 8 cores and printed 166.05 min of user and 2.25 min of system CPU time, 168.3 min in all, over the
150 min budget (section 1.3).

![powerup at tt](doc/powerup_tt.png)

The plot shows VBB, VNEG1 and vbb_ok of powerup at tt with 100 nA, on the extracted core with the divider and the
comparator as schematics. `make sim CORNER=tt` on commit 9f87445 wrote it (tools/plot.py), and it was copied to doc/. The coarse
threshold ends the pump-down near -1.38 V, two-clock bursts bring VBB to the set point, and vbb_ok rises once VBB
has been sampled in band eight times after the first below = 1 and 0. vbb_ok shows 0.35 V during the first 0.5 us:
the bench's bridge drives the co-simulated controller's unknown outputs at half the supply until its first input
event. The Icarus reset test finds no unknown output once reset is asserted.

### 1.1 Figures outside the sign-off runs

The runs below are outside CI. Each names its command; the view is the extracted core with the divider and the
comparator as schematics unless marked schematic.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Pump-down with the deep-n-well NPNs, 300 nA (us) | 7.26 (7.12 without) | 11.77 (11.42 without) | 7.07 (6.17 without) | `make npn`, schematic |
| Charge taken by the NPNs from the flying nodes (pC) | 0.125 | 0.127 | 0.112 | `make npn`, schematic |
| Peak NPN collector current (uA) | 30.2 | 14.2 | 40.9 | `make npn`, schematic |
| Comparator input-referred noise at the tap, an estimate (mV rms) | 0.39 | 0.31 | 0.49 | `make noise` (comparator_noise, .noise of the input pair in its integration phase with the tap's kT/C), schematic |
| Ripple over at least 120 us with that noise as a seeded offset for each decision, 300 nA (mV) | 53.9 | 61.5 | 62.2 | `make ripple` (regulate_long) |
| VBB range over that window (V) | -1.472 to -1.526 | -1.470 to -1.532 | -1.478 to -1.540 | `make ripple` (regulate_long) |
| Ripple over at least 120 us with twice that noise, 0.99 mV rms, 300 nA (mV) | | | 66.0 | `make noise` (regulate_long) |
| VBB range with that noise (V) | | | -1.474 to -1.540 | `make noise` (regulate_long) |
| Coarse threshold at VBB (V) | -1.381 | -1.391 | -1.354 | `make blocks` (comparator_coarse), schematic |

The npn bench adds the kit's vertical NPN (deep n-well, p-well, n+) at every n+ diffusion in PW1 and PW2, scaled to
its area. The pump starts at every corner with them, and the pump-down time grows by 0.8 to 5.2 % except at
ff_hot with 300 nA. There the coarse decision ends the continuous pumping near -1.32 V in both runs, the NPNs
leave VBB about 12 mV higher, and -1.35 V is crossed one two-clock burst later. The ripple of regulate_long is
taken over the whole limit cycles of at least 120 us after the landing, with the comparator's noise estimate as a
Gaussian offset at the tap for each decision (seeded), and the longest burst in that window was 2, 4 and 2 clocks.
At tt with low passives the same run gave 63.6 mV (longest burst 3) and with high passives 39.2 mV, the largest
figure 63.6 mV against the limit of 80 mV. All runs of this table were made on commit 317e141, except the run with 0.99 mV rms, made with the same circuit
and logic on the commit that moved `make noise` to regulate_long. The switch-gate
margins and the crossings of the specification's ranges are in doc/crossings.rst.

### 1.2 Block benches

The block benches give the figures below, from `make blocks` on commit 317e141 (every block bench at the three
corners, schematic, without wire estimates, which the extracted core supplies to the whole-circuit benches).

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Level-shifter delay, PW2 at -2.4 V, rise / fall (ns) | level_shifter | 1.08 / 0.72 | 1.98 / 1.32 | 0.73 / 0.43 | 3 |
| Level-shifter current into PW2, PW2 at -2.4 V (uA) | level_shifter | 0.194 | 0.180 | 0.209 | 0.3 |
| Stage-2 output current at VBB = -1.50 V (uA) | stage2_out | 5.40 | 3.67 | 7.47 | |
| Switch-gate nesting in the plate phase (ns) | stage2_out | 4.27 | 3.61 | 4.56 | 2 |
| Gap between ga and gb at the switch gates (ns) | stage2_out | 10.4 | 10.6 | 10.3 | 3 |
| Stage-2 open-circuit output from start-up (V) | stage2_startup | -2.39 | -2.18 | -2.59 | -1.6 |
| Stage-1 open-circuit VNEG1 (V) | stage1 | -1.168 | -1.080 | -1.246 | 0.9 VDD |
| Stage-1 output resistance (kohm) | stage1 | 76.2 | 91.9 | 64.1 | |
| Plate crossing, share of vdda | clock_driver | 0.54 | 0.38 | 0.60 | 0.5 |
| Switch phase nesting in its plate phase, driver output (ns) | clock_driver | 4.52 | 3.73 | 4.66 | 2 |
| Gap between ga and gb, driver output (ns) | clock_driver | 11.9 | 16.1 | 11.0 | 3 |
| Divider current (nA) | divider_step | 99.9 | 117.5 | 86.9 | 100 |
| Tap settling to 2 % after a 50 mV VBB step (ns) | divider_step | 6.25 | 5.25 | 7.75 | 100 |
| Comparator decision for 2 mV at the tap (ns) | comparator_undecided | 10.4 | 34.9 | 4.8 | 50 |
| Comparator trip shift from kickback (mV at the tap) | comparator_trip | 0.36 | 0.33 | 0.35 | 3 |
| Undecided comparator reads below | comparator_undecided | 0 | 0 | 0 | 0 |
| Comparator supply current (nA) | comparator_trip | 117 | 90 | 161 | |

### 1.3 CPU time

.ci/run prints the user and system CPU time of everything it ran: 168.3 min in the clean-clone run of section 1,
against the budget of 150 min that the review of the first build set (T3), so the budget is missed and stands in
signoff/pending (cpu). The time of each run, taken from the start and end of its run folder in that sign-off (one
ngspice thread a run, eight runs at a time on 8 cores), adds up as below. On a machine with two cores the same
work needs at least 84 minutes of the 120 that CI is given. A later clean-clone run of commit 5782a42, with the
same benches and corners and the stage-2 n-well moved by 0.05 um, printed 180.3 min (178.07 user, 2.21 system) in
2111 s of wall time, which is at least 90 minutes on two cores.

| Bench | Runs | CPU (min) | Longest run (s) |
|---|---|---|---|
| regulate (16 mismatch samples a corner and load, and the nominal runs) | 103 | 78.9 | 94 |
| powerup | 7 | 18.8 | 277 |
| stress | 6 | 17.9 | 279 |
| overshoot | 8 | 10.3 | 85 |
| model | 3 | 10.1 | 264 |
| stress_settled | 3 | 6.9 | 210 |

The rest is the example command, the core bench at four corners, the three planted faults (comparator_pair_unequal
reruns the model bench at every corner), the layout checks, the flow and the logic benches. Outside CI, one
regulate_long run takes 230 to 370 CPU-s (`make ripple`, 1682 CPU-s of user time for its five runs on commit
317e141), and the shortest block bench of each block 3 to 46 s at tt with low passives (doc/crossings.rst).

### 1.4 Model

model/ holds a real-number SystemVerilog model of the analog top, run by Icarus: each pump stage an open-circuit
voltage behind an output resistance updated at every pump clock, VNEG1 and VBB as charges on their capacitors, the
divider as its ratio and the comparator as a threshold with its offset and its coarse shift. burst_ctrl runs inside
it unchanged. The bench model (tools/model.py) fits the parameters at its corner from block runs of the extracted
core (benches/model_core.sp, VNEG1 and VBB held at two levels each) and of the comparator
(benches/model_comparator.sp), runs the model power-up, then its own transistor powerup at 100 nA, and prints the
error of the model's pump-down time. The figures below are from the model benches that `make records` ran on
commit 317e141 (model, fitted to the extracted core and the schematic comparator).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Pump-down error, model against transistors (%), limit 15 | 6.72 | 2.86 | 22.54, missed |
| Pump-down, model / transistors (us) | 6.60 / 7.08 | 11.30 / 11.63 | 4.70 / 6.07 |
| vbb_ok rise after VBB enters the band, model (us) | 15.3 | 17.6 | 12.2 |
| Stage 1 line: intercept (V) / resistance (kohm) | -2.59 / 376 | -1.91 / 444 | -1.93 / 181 |
| Stage 2 output resistance (kohm) | 161 | 220 | 140 |
| Comparator trip at the tap (mV), row comparator_offset, limit +/- 2 | -0.28 | -0.44 | -0.97 |
| Coarse threshold at VBB (V) | -1.375 | -1.393 | -1.360 |

At ff_hot the transistor comparator reads its coarse decision with VBB near -1.32 V, about 35 mV above the
threshold that the block run fits, so the transistor pump-down ends in two-clock bursts and the model is 22.5 %
fast. The cause is the comparator's replica input, which starts up about 127 mV apart from the tap and settles
over microseconds (doc/failures/model_fit.rst). The model has no such term yet, and the row stands in
signoff/pending. The three model benches and the records of `make records` took 631 CPU-s of user time in all. The planted fault
comparator_pair_unequal (one device of the tap side of the input pair 3 um wide in place of 4 um, a deliberate
test bug) moves the fitted trip to -3.28 mV at tt, which comparator_offset catches.

The model gives the records that are too long for transistors. `make records` runs 1 ms of regulation at each
corner's fitted parameters, with the comparator's input-referred noise as a seeded Gaussian offset on each
decision (0.39, 0.31 and 0.49 mV rms at the tap, estimates from the .noise run of comparator_noise). The table
gives the figures of `tools/model.py records` on the fits above (model). Long bursts are bursts of more than two
clocks in the 1 ms.

| Corner, load | Ripple (mV) | Duty | Supply current (uA) | Long bursts |
|---|---|---|---|---|
| tt, 0 nA | 46.9 | 0.025 | 0.64 | 0 |
| tt, 100 nA | 51.0 | 0.051 | 1.11 | 0 |
| tt, 300 nA | 59.0 | 0.101 | 2.03 | 0 |
| ss_cold, 0 nA | 34.4 | 0.047 | 0.82 | 0 |
| ss_cold, 100 nA | 37.8 | 0.088 | 1.39 | 0 |
| ss_cold, 300 nA | 56.7 | 0.167 | 2.54 | 205 |
| ff_hot, 0 nA | 57.1 | 0.018 | 0.85 | 0 |
| ff_hot, 100 nA | 59.5 | 0.039 | 1.31 | 0 |
| ff_hot, 300 nA | 70.1 | 0.081 | 2.20 | 0 |

Stage 1 is fitted as a straight line over the pump-down range, which lets VNEG1 move too far between bursts, so
the ripple and the long bursts of the records are model figures only. Against regulate_long with the same noise
(transistors, 300 nA, section 1.1) the model gives 59.0 against 53.9 mV at tt, 56.7 against 61.5 mV at ss_cold and
70.1 against 62.2 mV at ff_hot. With the regulation bursts of section 2 the records hold no burst over two clocks
at tt and ff_hot with 300 nA, while at ss_cold with 300 nA the load needs three- and four-clock bursts. The supply
current at tt with 100 nA (1.11 uA) is close to the transistor figure of the sign-off (1.15 uA).

### 1.5 Controller layout

flow/run.sh takes burst_ctrl through the kit's stock OpenROAD flow on sky130_fd_sc_hd, with the slow and fast
Liberty, a 5 % derate and the 10 MHz clock (doc/burst_ctrl_flow.rst). The bench flow of
`signoff sim signoff/kabnegbiaspump.toml flow` gave 0 routing, DRC and antenna violations, a setup slack of
37.33 ns (slow corner) and a hold slack of 0.178 ns (fast corner), with 172 cells and 1968 um2 of cell area, on the
controller before the reference-good input, the reset synchroniser and the regulation burst rule of section 2
were added. With them the clean-clone sign-off of section 1 gave 0 violations, 41.33 ns of setup slack (slow
corner) and 0.110 ns of hold slack (fast corner), in 126 CPU-s.

## 2. Operation

The controller runs in three phases, so that the pump-down ends close to the set point wherever the crossing falls in
the ten-clock strobe period.

| Phase | Threshold | Pump clocks | Ends at |
|---|---|---|---|
| PUMPDOWN | coarse, VBB about -1.38 V | eight of every ten, none over the strobe and the sampling clock | the first below = 1 |
| APPROACH | set point | a two-clock burst after each 0, for eight decisions, then growing by two up to ten | the first below = 1 |
| REGULATE | set point | after a 1 the next two bursts are two clocks, then each further 0 gives 3, 4, 6, 8 and 10 | |

During PUMPDOWN the controller raises coarse from the clock before each strobe until the sampling edge. A 26 fF MIM
from coarse to the comparator's replica input lifts that input by about 40 mV while the comparator decides, which
moves the trip point to VBB = -1.381 V at tt, -1.391 V at ss_cold and -1.354 V at ff_hot (comparator_coarse,
schematic). A sample is in band when below was 1 in it or in one of the seven samples before it, only set-point
decisions count, and samples stay out of band until below has read 1 and then 0 in REGULATE; vbb_ok rises after
eight consecutive in-band samples and falls on the first out-of-band one. pump_clk is gated by a kit clock-gating
cell, so it never glitches and always stops low.

## 3. Ports

The analog top and the controller have separate supplies, so that the analog current is measured alone.
doc/burst_ctrl.rst gives the controller's sequencing and timing in full.

| Port | Direction | Description |
|---|---|---|
| vdda, gnd | supply | Analog supply 1.1 to 1.3 V and ground |
| vref | input | 0.75 V reference |
| vbb | output | Body-bias output, -1.50 V, 20 pF load |
| clk | input of burst_ctrl | 10 MHz clock |
| rst_n | input of burst_ctrl | Reset, asserted asynchronously and released through two flops |
| ref_good | input of burst_ctrl | 1 once VREF has settled; it must stay 0 while VREF rises. While it is 0 the controller is held as in reset, with no pump clock and vbb_ok at 0 |
| pump_clk | burst_ctrl to the analog top | Gated 10 MHz clock |
| strobe | burst_ctrl to the analog top | Comparator clock, high for one clock in ten |
| coarse | burst_ctrl to the analog top | Raises the comparator's threshold to about -1.38 V at VBB during pump-down |
| below | analog top to burst_ctrl | Comparator decision, 1 when VBB is below the threshold, sampled on the edge that ends the strobe clock |
| vbb_ok | output of burst_ctrl | 1 once VBB regulates in band |

The first pump pulse comes 550 ns after the later of the reset release and the rise of ref_good. With VREF rising
over 200 us after the reset release and ref_good rising once it has settled (powerup_ref_ramp, tt, 100 nA,
extracted core, `make ref_ramp` on commit 317e141), vbb_ok rose at 229.45 us, 16.43 us after VBB entered the band,
with VBB at -1.491 V, and stayed below 1 uV before. The Icarus testbench around the model (bench logic, row logic_failures)
checks the strobe, the bursts, the gated clock, vbb_ok against the band, load steps, the reference ramp and 25
reference losses, and the reset test (row logic_reset_unknowns) asserts rst_n at eleven points of operation; both
gave 0 on the model's tt parameters (`make logic_benches`). The planted fault vbb_ok_early_arm (vbb_ok armed
without waiting for below to return to 0, a deliberate test bug) gave 521 failed checks.

## 4. Layout

![pump core layout](doc/pump_core_layout.png)

The pump core measures 230.0 x 52.2 um, 12 018 um2, with its three cells on one gnd rail: the clock driver at the
left, stage 1 with its four 15.75 um MIM reservoir squares and its two 600 fF flying capacitors in the middle, and
stage 2 with its level shifters, well pump and flying capacitors at the right. PW1 and PW2 each sit in a deep n-well
on vdda with their taps and guard rings; the stage-1 input pair has its own n-well on gnd. The cross-coupled pairs
and the two halves of each stage mirror each other about the stage's centre line, and each flying-capacitor pair is
drawn alike. Every port is labelled on metal 2 in the top cell.

The cells are short Magic scripts, layout/clock_driver.tcl, layout/pump_stage1.tcl, layout/pump_stage2.tcl and
layout/pump_core.tcl, which place the kit's device generators and wire them by hand-written paths. `make layout`
draws the core and runs DRC (the kit's KLayout deck and Magic's full rules), netgen LVS and a capacitance-only
extraction through `signoff run signoff/pump_core.toml --only drc,lvs,pex`; on this machine that gave 0 DRC errors
in both decks and an LVS match of 119 devices and 5 ports. The sign-off deck does not hold the kit's rule diff/tap.11
(a P+ tap at least 0.13 um from any n-well), so `make layout` and `make test` also run tools/tap_space.py on the
flattened core. In the clean-clone CI run of commit 5782a42 it found no place under 0.13 um. The level shifters'
buffer NMOS rings are drawn 0.15 um below their buffers' n-well. `make layout` writes the picture above,
doc/pump_core_layout.png, with tools/layout_png.py. The planted fault tests/faults/stage2_no_deep_nwell.patch (a deliberate test bug: stage 2
drawn without its deep n-well, so PW2 joins the substrate) is caught by LVS in every `signoff run`.

Alone, clocked continuously at 10 MHz into 20 pF and 400 nA, the extracted core pumps VBB from 0 V to -1.35 V in
the times below (row core_pumpdown, limit 50 us; bench core of signoff/pump_core.toml, from the same clean-clone CI
run as section 1). signoff/pump_core.toml adds the crossing ss_cold_high_passives (slow transistors, 1.1 V, 0 C,
high poly resistance and MIM capacitance) to the specification's corners, because the clock driver's delays are
poly RC and its logic is not (doc/crossings.rst).

| Figure | tt | ss_cold | ff_hot | ss_cold_high_passives |
|---|---|---|---|---|
| Pump-down to -1.35 V (us) | 5.72 | 9.59 | 4.02 | 8.19 |
| Open-circuit VBB (V) | -2.29 | -2.08 | -2.47 | -2.10 |
| Open-circuit VNEG1 (V) | -1.11 | -1.00 | -1.19 | -1.02 |

## 5. Files

The table lists the project's folders.

| Path | Contents |
|---|---|
| netlist/ | clock_driver, pump_stage1, pump_stage2 (with its level shifter), divider, comparator; pump_core (the drawn block, including its three sub-blocks) and kabnegbiaspump |
| layout/ | One Magic script per drawn cell: clock_driver, pump_stage1, pump_stage2, and pump_core, which places and wires them |
| rtl/ | burst_ctrl.sv and its d_cosim wrapper; its Icarus testbenches are benches/burst_ctrl_tb.sv and benches/burst_ctrl_reset_tb.sv |
| model/ | Real-number SystemVerilog model of the analog top and its top with burst_ctrl |
| flow/ | The OpenROAD flow script of burst_ctrl, its settings and constraints |
| benches/ | ngspice decks: powerup, regulate, overshoot, stress stimulus, the core bench, the block benches and the bench-side controller harness; blocks.toml and whole.toml for the runs outside sign-off |
| tools/ | measure.py (figures of the whole-circuit benches), stress.py (terminal stress and substrate n+ nodes), npn.py (start-up with the deep-n-well NPNs), model.py (model fit, bench and records), logic.py (the Icarus benches), flow_report.py (flow figures), tap_space.py (P+ tap to n-well space of the core), datasheet.py, plot.py, layout_png.py, require.sh |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement tools, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet (generated by `make datasheet`), design review, the crossing runs, burst_ctrl and its flow, and the notes on each design failure met (doc/failures/) |

## 6. Use

`make sim CORNER=ss VDD=1.1 TEMP=0` runs the whole circuit from power-up through pump-down to regulation. CORNER is a
corner of the specification (tt, ss_cold, ff_hot) or a process (tt, ss, ff), which runs at that process's corner
with its passives; VDD and TEMP, where given, replace the corner's own. The target checks its tools, installs
NumPy, Matplotlib and pytest from the distribution where they are missing, draws and extracts the core, prints the
figures and writes build/powerup_CORNER.png.

`make test` builds the controller and the layout from source, extracts the core, runs the measurement tests, the
P+ tap to n-well space of the core and then `signoff run` on both configurations, signoff/pump_core.toml and
signoff/kabnegbiaspump.toml. `.ci/run` installs what it needs, runs the example above and `make test`, and prints
its CPU time.

`make layout` draws the core, runs its DRC, LVS and extraction through `signoff run --only drc,lvs,pex` and the
P+ tap to n-well space (tools/tap_space.py), and writes doc/pump_core_layout.png. `make blocks` runs every block
bench at the three corners on the schematic, `make crossings` the crossing runs of doc/crossings.rst, `make npn` the start-up with the deep-n-well NPNs, and
`make noise` the comparator noise estimate and regulate_long at ff_hot with twice that noise, and `make ripple`
160 us of regulation with 300 nA and the comparator's estimated noise at the three corners and at tt with low and
high passives (bench regulate_long, row ripple_long of benches/whole.toml).

`make model CORNER=tt` fits the model at one corner from block runs of the extracted core and the comparator, runs
it and the transistor power-up, and prints the parameters and the figures. `make records` runs the 1 ms model
records at the three corners. `make logic` runs the Icarus testbenches of burst_ctrl (`make logic_benches`) and the OpenROAD flow
(`make flow`). `make ref_ramp` runs the power-up with a slow reference. `make datasheet` writes doc/datasheet.md and its plots from the last sign-off
runs and the model records, and runs `make test` first where there are no sign-off results.

## 7. Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen and KLayout, OpenROAD, Yosys
and the OpenROAD flow scripts (FLOW_HOME), the sky130A PDK
under PDK_ROOT, Python 3 with NumPy, pytest and Matplotlib, the klayout Python module ($PYTHON_EXE for the layout
picture, the system's Python 3 for the tap space and its tests), and `signoff`, the sign-off command of this machine.
`signoff run` judges every row of the specification at the three corners and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints.
