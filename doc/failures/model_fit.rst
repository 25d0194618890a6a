Model fit and agreement
=======================

The model bench fits model/analog_top_model.sv from block runs of the
extracted core and of the comparator, and compares its pump-down time with
the transistor powerup at the same corner. Figures are from
`signoff sim signoff/kabnegbiaspump.toml model` at 100 nA, extracted core,
divider and comparator as schematics.

1. VBB held below VNEG1 from the start
--------------------------------------

The first core deck held VBB at -1.4 V and VNEG1 at -1.02 V from the supply
ramp on. Stage 2 then passed 13.8 uA from VNEG1 into VBB instead of pumping
(tt), because PW2 sat above VBB before the well pump had run. Both held
outputs now stay at 0 V until the clock starts and ramp over 1 us, and VBB
reaches its deep level through a 1 us ramp, as in a pump-down.

2. Held levels far from the pump-down
-------------------------------------

With VNEG1 held at -1.02 V and -0.72 V and VBB at -0.6 V and -1.4 V, the
fitted stage 1 (-1.11 V behind 89 kohm) was close to its open-circuit
figures, but in the pump-down VNEG1 runs from 0 V to -0.8 V, where stage 1
delivers only about 5.5 uA whatever its level. The model pumped down in
6.10 us against 7.18 us at tt (15.1 %). The levels are now -0.25 VDD and
-0.60 VDD for VNEG1 and -0.4 V and -1.2 V for VBB, which span the
pump-down, and the error at tt is 1.7 %. The straight-line stage 2 then
misses the held points by up to 46 mV at tt and 190 mV at ss_cold (printed
as stage2_residual_mv).

3. Coarse decision at ff_hot
----------------------------

At ff_hot the model pumps down in 5.20 us against 6.13 us (15.2 %, over the
15 % of model_agreement). The trajectories agree to within 20 mV from 5 us
on. The transistor comparator read below = 1 at the coarse strobe of 7.15 us
with VBB at -1.327 V, 33 mV above the coarse threshold of -1.360 V that the
model bench fits from a slow ramp, so its pump-down ends one strobe period
earlier and the last 23 mV take two-clock bursts. The model reads 0 at that
strobe and 1 at the next. A comparator run with VBB falling at 0.27 V/us, the
pump-down rate, read 0 down to -1.3585 V (ff_hot, schematic), so the early
decision is not the divider's response to the ramp alone. Its cause is not
found yet, and the row stays missed at ff_hot.

4. Cause found in a second fit
------------------------------

A second model, fitted on the branch model (commit 93d9ce6, not merged into
the signed-off line), found the cause. The comparator's replica input and
the tap start up apart, by about 127 mV at the tap at power-up, and the
difference settles through the 5 Mohm of each side with a time constant of
2.6 us (ss_cold) to 4.3 us (ff_hot). At the deciding strobe of the ff_hot
pump-down the replica with coarse high still stood about 20 mV above its
settled level, so the coarse decision came at VBB = -1.326 V. That model
keeps the replica's start-up error as a term that settles with one time
constant, fitted from a second, powered-up copy of the divider and
comparator in its comparator block run, and takes stage 1's line from the
runs with VBB held. Its bench (`signoff sim signoff/kabnegbiaspump.toml
model --corner tt,ss_cold,ff_hot`, with a copy of burst_ctrl carrying an
unused ref_good input) gave pump-down errors of 0.34 %, 3.04 % and 0.81 %.
Carrying those two changes into model/ is the fix that stands open for
model_agreement.
