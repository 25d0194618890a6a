Ripple of long bursts in regulation
===================================

1. Failure
----------

The regulate bench of sign-off ends two limit cycles after the landing and
runs without noise, so it sees only the pattern that the loop takes first.
regulate_long runs 160 us of regulation at 300 nA from VBB preset to
-1.40 V, with the comparator's input noise estimate as a seeded offset on
every decision, and takes the ripple over the whole cycles after the landing
(at least 120 us). On the controller before the fix it gave the figures
below (extracted core, divider and comparator as schematics). Longest is
the longest burst in the window, in pump clocks.

================  ===========  ============  =======
Corner            Noise (rms)  Ripple (mV)   Longest
================  ===========  ============  =======
tt                0.39 mV      79.6          4
ss_cold           0.31 mV      76.2          6
ff_hot            0.49 mV      64.7          2
tt_low_passives   0.39 mV      74.8          4
tt_high_passives  0.39 mV      88.5, missed  4
================  ===========  ============  =======

2. Cause
--------

At 300 nA the load and the divider raise VBB by about 19 mV in each strobe
period. At tt with high passives two clocks carry that, so the loop
alternates 1 and 0, and every decision that reads 1 falls within 0.5 mV of
the set point at VBB (-1.5003 V). Comparator noise reads some of them as 0.
The burst rule then gave four clocks, because the length grew by two for
each 0 after a 1 (2, 4, 6, 8, 10), and four clocks from the set point took
VBB to -1.562 V. Four decisions of 1 followed, the last with VBB already
6 mV above the set point, and VBB rose to -1.474 V before the next burst.
At ss_cold and at tt with low passives the loop needs about two clocks in
each strobe period, so three or four decisions of 0 in a row are part of the
pattern, and their four- and six-clock bursts set the ripple in the same
way.

3. Attempts
-----------

The rules were screened first on the real-number model, at the tt fit with
0.39 mV rms of noise, 300 nA and 1 ms. It gave 86.8 mV with 140 four-clock
bursts for the old rule, 72 to 74 mV for growth by one clock a decision (2,
3, 4 and on), and 56 mV for two clocks held for the second 0 (2, 2, 4, 6,
8, 10), with two-clock bursts only. The model does not show the ss_cold
case (about 62 mV for every rule, against 76 mV on transistors), so the
choice was made on regulate_long.

* Two clocks held for the second 0, then 4, 6, 8 and 10: 56.5 mV at tt with
  high passives, 53.4 mV at tt and 64.7 mV at ff_hot, but 74.5 mV at tt with
  low passives and 76.1 mV at ss_cold, where the bursts of four and six
  clocks stayed.
* Two clocks held, then growth by one clock to ten (also in APPROACH):
  62.5 mV at tt with low passives, 60.1 mV at ss_cold, 52.8 mV at tt and
  56.5 mV at tt with high passives. It was dropped, because burst_ctrl_tb
  failed. Under its 2 uA overload the bursts took ten decisions to reach ten
  clocks, VBB rose to -1.25 V between them, and vbb_ok rose with VBB at
  -1.296 V.

4. Fix
------

After a 1 the bursts of REGULATE run 2, 2, 3, 4, 6, 8 and 10 clocks as the
0s go on. APPROACH is unchanged. A 0 read at the set point steps VBB by two
clocks, a loop that needs about two clocks a period uses bursts of three
and four, and ten clocks are still reached after seven decisions of 0. The
table gives regulate_long with the fix.

================  ============  =======
Corner            Ripple (mV)   Longest
================  ============  =======
tt                53.4          2
ss_cold           62.1          4
ff_hot            64.7          2
tt_low_passives   63.3          3
tt_high_passives  56.5          2
================  ============  =======

The sign-off benches were run again on the extracted core at the loads
that bound the burst rule. The table gives their figures with the fix.

=====================================  ======  =======  ===============
Figure                                 tt      ss_cold  ff_hot
=====================================  ======  =======  ===============
regulate ripple, 300 nA (mV)           43.3    49.2     50.5
regulate ripple, no load (mV)          38.3    22.0     44.8
regulate VBB highest, 300 nA (V)       -1.480  -1.477   -1.485
regulate VBB lowest, both loads (V)    -1.531  -1.535   -1.541
regulate supply current, 100 nA (uA)   1.138
powerup pump-down, 300 nA (us)         7.28    12.39    7.08
powerup band error, 300 nA (mV)        23.7    26.5     33.5
powerup lowest VBB, 300 nA (V)         -1.523  -1.535   -1.536
overshoot lowest VBB, hold 0 / 7 (V)                    -1.514 / -1.536
=====================================  ======  =======  ===============

The regulate ripple at tt with 300 nA fell from 70.6 mV, where the run had
held a four-clock burst. At ss_cold with 300 nA the run now measures cycles
of four and five decisions (bursts of 2, 2, 3 and 4 clocks), which droop
further than the cycles of three (2 and 4) that the old rule held in
regulate_long, so its ripple rose from at most 38.0 mV in the last sign-off
to 49.2 mV, within the limit. ff_hot uses two-clock bursts only, and its
figures did not change. The listed misses did not move: model_agreement at
ff_hot is 15.20 % before and after, and stress at ff_hot gives -0.117 V on
the substrate n+ and 0.721 V of well forward bias, both at 2.6 us in the
pump-down, before any burst of REGULATE.

regulate_long stays in benches/whole.toml as the row ripple_long, outside
CI, because one run takes 4 to 6 CPU-min.
