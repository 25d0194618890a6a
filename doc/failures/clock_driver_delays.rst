Clock-driver delays and plate crossing
======================================

1. Inverter-chain delays
------------------------

The first plan for the clock driver timed the plate delay and the latch
feedback with inverter chains. A chain of minimum inverters, each loaded by
10 fF, was 4.6 times slower at ss_cold than at ff_hot, and chains of
long-channel inverters (L = 0.3 to 1 um) spread by 5.8 to 6.1 times. The
nesting margin must be about 5 ns at ss_cold and stay near 3 ns at ff_hot,
where the level shifter is faster. With that spread, 3 ns at ff_hot means
14 ns at ss_cold and leaves ga and gb high for only about 18 ns there.

Each delay is now a poly resistor (res_xhigh_po_0p35) into a 10 fF MIM
capacitor. The corners pair low resistance and capacitance with slow
transistors, so the RC is shortest where the logic is slowest. The margins
then lie between 5.9 and 6.7 ns at the three corners. That pairing does not
hold over the specification's ranges, and the latch's hold delays are now
started by the plates (note on the clock driver at slow transistors with
high passives).

2. Long-channel receivers
-------------------------

The RC nodes were first read by inverters of L = 1 um (NMOS 0.42 um, PMOS
1.26 um). Their threshold was 0.39 to 0.49 V instead of mid-rail, their gate
capacitance added to the RC, and the delay came out at 22 to 30 ns for one
edge and 11 to 12 ns for the other. With 2 Mohm resistors the RC nodes never
settled within a half period, so each delay depended on the previous cycle,
and ga rose before p had settled at every corner.

The receivers are now minimum inverters (threshold 0.57 to 0.65 V), and an
NMOS empties each latch RC node while its phase is high. The delays no longer
depend on the previous cycle. The crowbar current of the minimum receivers is
included in the supply charge of the clock-driver testbench.

3. Plate crossing
-----------------

A pre-driver PMOS of 0.42 um instead of 2 um (with final devices of 12 um
and 4 um) lifted the plate crossing at ss_cold from 0.41 to 0.62 of vdda. The
crossing then moved less over the corners, but stage 1 driven by this driver,
with a further 300 fF plate load on each phase, gave 0.58 uA at -0.8 vdda at
ss_cold instead of 1.01 uA, because both flying nodes sat high together at
every edge. The pre-driver PMOS stays at 2 um. Stage 1 then delivers within
2 % of its current with ideal 1 ns edges (1.01 uA at ss_cold, 1.89 uA at
ff_hot).
