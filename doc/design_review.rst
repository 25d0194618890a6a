Design review of kabnegbiaspump
===============================

The plan was reviewed twice before and during the first transistor build,
and the first build once more. Each finding below names the failing case, its
severity, the fix taken and the bench or run that covers it, with the result
of that run. Results in sections 1 and 2 are from the schematic (leaf blocks
as hand-written transistor netlists, estimated wire loads) unless marked,
those of section 3 as marked there, run through ``signoff sim`` or
``signoff run`` as named.

1. First review
---------------

The following table holds the findings of the first review, with the IDs used
throughout the project.

=====  ====================================================  ========  ===================================================  ==================================================
ID     Failing case                                          Severity  Fix                                                  Test or run, and result
=====  ====================================================  ========  ===================================================  ==================================================
R1     Stage-2 transfer pair as 1.8 V NMOS sees 2.1 to       serious   Every stage-2 switch is nfet_g5v0d10v5 in the PW2    Bench stress at every corner and load, start-up
       2.6 V between gate and source                                   p-well, gated from PW2 to vdda                       and regulation. Results in the README, section 2
R2     Level shifter with thick pull-ups freezes once PW2    serious   pfet_01v8 pull-up under a pfet_g5v0d10v5 cascode.    level_shifter: both edges within 2.28 ns at
       is below ground                                                 The cascode gate rests at gnd and is kicked below    ss_cold and 1.17 ns at tt, with PW2 at 0 V and
                                                                       it while the output rises (see the failure notes)    at -2.4 V. Pump-down met at ss_cold (powerup)
R3     Non-overlapping plates let stage 1 conduct from the   serious   Complementary plates crossing without a gap; only    clock_driver: plate crossing at 0.37 (ss_cold) to
       wrong rail, Voc1 falls to -0.73 V at ss_cold                    ga and gb are non-overlapping                        0.60 (ff_hot) of vdda. stage1: open-circuit VNEG1
                                                                                                                            -0.968 V at ss_cold, 12 % short of -VDD, so the
                                                                                                                            10 % check is missed (12 % parasitic budget and
                                                                                                                            low MIM corner). Pump-down at ss_cold is met
R4     Output resistance from stage 2 alone, shifter charge  serious   600 fF and 300 fF flying capacitors, shifter         stage2_out: 3.39 uA out of VBB at -1.50 V at
       left out; capacity short of the load at ss_cold                 charge counted as load                               ss_cold. powerup: pump-down 12.3 us at ss_cold
                                                                                                                            with 300 nA
R5     Look-back of four samples drops vbb_ok in steady      serious   Look-back of eight samples in burst_ctrl             powerup prints ok_falls after the first rise:
       regulation near full duty                                                                                            0 at every corner run. The logic bench around
                                                                                                                            the model is not built yet (pending)
R6     Speed-up capacitors in the ratio 1:2 give the tap a   minor     C(VREF-TAP) + tap loads = 2 C(TAP-VBB); the upper    divider_step with the comparator as load: tap
       gain of 2/3 and shift mean VBB                                  capacitor is 135 fF, inner string nodes coupled      within 2 % in 2.75 to 4.25 ns at the three
                                                                                                                            corners
R7     Kickback of 10 fC into the 5 Mohm tap shifts the      serious   Second input sees gnd through a replica of the       comparator_trip: trip shift from kickback 0.39
       trip by 33 mV                                                   tap's resistance, capacitance and reference source   to 0.51 mV at the tap
R8     CI run time over the 30 minute aim                    serious   Adaptive bursts, short regulate runs, CPU budgets    CPU time of each bench at tt in the README; .ci/run
                                                                                                                            prints its wall time
R9     Level-shifter switching charge into PW2 reverses the  serious   Contention-free shifter with kicked pull-down,       level_shifter: at most 0.187 uA into PW2 per
       stage-2 output current                                          minimum thick switches                               shifter at 10 MHz (ff_hot, PW2 at -2.4 V)
R10    Shifter delay against the 2 ns nesting of ga, gb      serious   Margins set and measured at the switch gates         stage2_out at the switch gates: at least 3.03 ns
                                                                                                                            inside the plate phase and 10.2 ns between ga
                                                                                                                            and gb at ss_cold
R11    NAND latch after a PMOS-input StrongARM never holds   minor     NOR SR latch; an undecided comparator reads          comparator_undecided: below reads 0 for a 10 uV
       a decision                                                      below = 0                                            input at the sample and holds until the next
                                                                                                                            strobe, at every corner
=====  ====================================================  ========  ===================================================  ==================================================

The block figures above come from ``signoff sim`` of every block bench at tt,
ss_cold and ff_hot on commit 73dc24a, as ``make blocks`` runs them, on the
schematic.

2. Second review
----------------

The second review worked four cases through the plan. The table gives each
case that held, with its state after the first build.

=====  ====================================================  ========  ===================================================  ==================================================
ID     Failing case                                          Severity  Fix                                                  State
=====  ====================================================  ========  ===================================================  ==================================================
S1     At ff_hot with no load the pump-down overshoots       serious   Samples count as in band only once below has         Fixed. burst_ctrl arms the in-band count only
       below the band, every sample reads below = 1, and               returned to 0 after its first 1. ok_lag reads        after below returns to 0. The measurement is
       vbb_ok rises with VBB near -1.665 V                             negative when VBB is outside the band as vbb_ok      covered by tests/test_measure.py. powerup gives
                                                                       rises                                                ok_lag of at least 11.7 us at every corner
S2     Rows bound to extracted transistors are judged only   serious   Extracted pump_core in the regulate, powerup,        Fixed for the transistor rows. The core is drawn,
       on the schematic                                                stress and model benches at every corner             and every whole-circuit bench simulates its
                                                                                                                            extraction; divider and comparator stay
                                                                                                                            schematic. The model is not built yet
S3     Start-up forward-biases the p-wells, and the device   serious   Kit NPN between deep n-well, p-well and each         Partly open, listed (wells). The npn bench adds
       models omit the vertical NPN                                    negative n+ node; stress also checks each p-well     the NPN at every n+ diffusion in PW1 and PW2 on
                                                                       against its n+ nodes                                 the schematic; its results are in the README.
                                                                                                                            The forward bias at the first plate edges stays
                                                                                                                            (see the note on the stage-2 p-well at start-up)
S4     Burst doubling gives about 80 mV of ripple, and a     serious   Bursts grow linearly (2, 2, 3, 4, 6, 8, 10 in        Doubling removed in burst_ctrl. The regulate
       25 us regulate run can miss the longest burst                   REGULATE, T9); regulate ends two whole cycles after  bench takes the band edges from the first
                                                                       the landing, which do not hold the larger bursts     below = 1 at the set point, ripple over two
                                                                       of longer regulation                                 whole cycles after the landing, and ends when it
                                                                                                                            has them
=====  ====================================================  ========  ===================================================  ==================================================

The pump-down overshoot that S1 left open is bounded by the coarse threshold
of section 3 (T4).

3. Review of the first build
----------------------------

The first transistor build was reviewed once more. The table gives each
finding with the test or run that covers it and its result. Figures marked
extracted come from the drawn pump core, extracted with capacitance, with the
divider and comparator as schematics; the runs are named in the README.

=====  ====================================================  ========  ===================================================  ==================================================
ID     Failing case                                          Severity  Fix                                                  Test or run, and result
=====  ====================================================  ========  ===================================================  ==================================================
T1     vbb_ok follows the loop, not the band, when VREF is   serious   Input ref_good through two flops holds burst_ctrl    logic (Icarus, model at tt): 0 failed checks
       still rising after reset release                                as in reset and restarts it from PUMPDOWN; rst_n     with the reference rising after reset release
                                                                       released through two flops                           and 25 reference losses; reset test 0 unknown
                                                                                                                            outputs. powerup_ref_ramp (extracted core, tt,
                                                                                                                            VREF over 200 us): vbb_ok rose 16.43 us after
                                                                                                                            VBB entered the band, at -1.491 V
T2     Switch-gate nesting measured only with ideal nested   minor     Measure the four margins on the real path            margins (whole core extracted, ss_cold, in
       pulses                                                                                                               pump-down): ga on 16.2 ns after p rises, off
                                                                                                                            8.7 ns before p falls; gb on 17.1 ns after p
                                                                                                                            falls, off 9.8 ns before p rises (2 ns needed)
T3     CI cost of 218 CPU-min with the schematic core        serious   Regulate from the first below = 1, ending when it    .ci/run prints user and system CPU time: 168.3
                                                                       has two whole cycles; every run ends when its        CPU-min on a clean clone of 9f87445, with the
                                                                       figures are taken; regulate on the trapezoidal       extracted core, DRC, LVS, the model, logic and
                                                                       rule; no row or sample count eased                   flow benches and the example command, so the
                                                                                                                            budget is missed (pending, cpu)
T4     Pump-down overshoot depends on where the crossing     serious   Coarse threshold (comparator replica input lifted    Rows pumpdown_lowest (powerup, every corner and
       falls in the strobe period, -1.679 V at ff_hot                  about 40 mV during pump-down), eight pump clocks in  load) and pumpdown_lowest_worst (overshoot, pump
                                                                       ten, then two-clock bursts up to the set point       clock held 0 to 7 clocks, ff_hot, no load), both
                                                                                                                            met on the extracted core (README). At ss, 1.3 V,
                                                                                                                            70 C, high passives powerup gave -1.541 V
T5     Comparator side nodes dip to -0.5 V, below dips to    minor     Side resets released after the tail turns on;        comparator benches: lowest n+ node -0.047 to
       -0.46 V, below unloaded                                         below loaded by a kit buffer in every bench          -0.080 V (was -0.42 to -0.53 V). Row
                                                                                                                            substrate_nplus (stress): still missed at about
                                                                                                                            -0.13 V on the plate net pb and the clock
                                                                                                                            driver's NAND stacks, listed
T6     Conditions never run                                  minor     Crossing runs outside CI                             make crossings, in the crossings document:
                                                                                                                            stress (extracted core) at ss, 1.3 V, 0 C
                                                                                                                            1.602 V; powerup at ss, 1.3 V, 70 C, high
                                                                                                                            passives lowest VBB -1.541 V; 8 mismatch
                                                                                                                            samples at ss_cold start, pump-down 11.7 to
                                                                                                                            13.1 us; 50 us level-shifter run without drift;
                                                                                                                            divider settles in 5.25 to 8.25 ns. Missed:
                                                                                                                            one extra decision pair of comparator_trip at
                                                                                                                            ff, 1.1 V, 0 C, and the n+ nodes (pending)
T7     Ripple against comparator noise: 92 mV with 1.0 mV    serious   Estimate the noise; keep a factor of 2 to the level  comparator_noise (.noise, an estimate): 0.39, 0.31
       rms of offset per decision                                      that breaks the ripple row                           and 0.49 mV rms at the tap at tt, ss_cold,
                                                                                                                            ff_hot. regulate_long (extracted core, ff_hot,
                                                                                                                            300 nA, seeded offset of 0.99 mV rms for each
                                                                                                                            decision, 146 us): ripple 66.0 mV, VBB -1.474 to
                                                                                                                            -1.540 V, within 80 mV. Model records of 1 ms
                                                                                                                            with the estimated noise and the bursts of T9:
                                                                                                                            no burst over two clocks at tt with 300 nA, and
                                                                                                                            three- and four-clock bursts at ss_cold with
                                                                                                                            300 nA, where the load needs them. Long
                                                                                                                            regulation with that noise: T9. A second model
                                                                                                                            fit (branch model, 93d9ce6, earlier burst rule):
                                                                                                                            at ff_hot with 300 nA the estimated noise gave 0
                                                                                                                            to 2 four-clock bursts a ms and up to 95 mV, so
                                                                                                                            the factor of 2 is not shown
T8     Settled-supply start: the first edges put 2.06 V on   minor     Thick restores, 43 fF clear coupler                  stress_settled (extracted, 300 nA, every corner):
       a thin kick restore at ff_hot, as kick and clear                                                                     at most 1.65 V
       rest at PW2
T9     Long regulation, tt, high passives, 300 nA: a noisy   minor     Regulate bursts 2, 2, 3, 4, 6, 8, 10                 ripple_long (make ripple, extracted, five
       0 at the set point starts a four-clock burst, 88.5                                                                   corners): at most 63.6 mV
       mV
T10    Hold delays counted from the clock: at ss, 1.1 V, 0   serious   Hold delays started by the plates                    core_pumpdown there in CI; powerup and margins at
       C, high passives, ga never rose and the core stopped                                                                 four crossings
=====  ====================================================  ========  ===================================================  ==================================================
