Divider tap load at the supply and passive crossings
====================================================

The speed-up capacitors of the divider make the tap follow a VBB step at once
only while C(VREF-TAP) and the other tap loads add up to exactly twice
C(TAP-VBB). The upper capacitor (135 fF) is trimmed for the comparator input
and the poly parasitics on the tap. All figures below are from the schematic.
The divider netlist is unchanged. The fix in section 3 was run on a copy only.

1. Failure
----------

In the divider_step testbench at ss transistors, 1.3 V, 0 C and low passives
(crossing ss_cold_high_vdd) the tap took 245 ns to settle within 2 % of a
50 mV step on VBB, against the 100 ns target (design review of the
architecture, R6). The other crossings settled within 2.25 to 5.25 ns.

2. Cause
--------

After its fast step the tap is left short of, or beyond, its final value by a
residue that decays with the time constant of the string (about 1.5 us). That
residue was printed 20 ns after the step, in per cent of the step, from a
copy of the testbench at the corners below.

=========  =======  ====  ========  ========  ==========
Process    Supply   Temp  Passives  Residue   Settling
=========  =======  ====  ========  ========  ==========
ss         1.1 V    0 C   low       -0.59 %   2.75 ns
ss         1.2 V    0 C   low       -1.66 %   2.25 ns
tt         1.2 V    27 C  low       -1.89 %   2.25 ns
ss         1.3 V    0 C   low       -2.21 %   245 ns
ss         1.3 V    27 C  low       -2.21 %   248 ns
tt         1.3 V    27 C  low       -2.31 %   302 ns
ff         1.1 V    0 C   low       -0.99 %   2.25 ns
ff         1.3 V    70 C  high      +0.91 %   4.25 ns
ss         1.3 V    70 C  high      +1.28 %   4.75 ns
tt         1.2 V    27 C  high      +1.60 %   5.25 ns
tt         1.1 V    27 C  high      +2.26 %   80.3 ns
ss         1.1 V    0 C   high      +2.67 %   191 ns
=========  =======  ====  ========  ========  ==========

Two terms move the residue. The MIM capacitance changes by -11 % and +12 %
over the passive corners, while the other tap loads (about 60 to 75 fF, from
the residues) do not follow it. The divider itself does not see vdda, so the
change with supply at fixed passives comes from the comparator input, whose
capacitance in reset grows with vdda. Together they spread the residue over
about 5 % of the step, which no trim of the upper capacitor fits into the
2 % band. The residue is small for regulation (2.7 % of a 10 mV tap step is
0.8 mV at VBB), but the settling target is missed at low passives with 1.3 V
and at high passives with 1.1 V.

3. Fix tried on a copy
----------------------

Doubling both speed-up capacitors halves the share of the loads that do not
follow the MIM corner. The copy used 9.8 um x 9.8 um (about 200 fF) from TAP
to VBB and 12.7 um x 12.7 um (about 330 fF) from VREF to TAP. The comparator's
replica of the tap network was scaled the same way (12.7 um and 10.15 um),
because its kickback cancellation needs the replica to match the tap. The
table gives the figures of the copy. The residues were taken with the
divider change alone (the replica does not load the tap), and the settling
and kickback figures with both.

===========================================  ========  ========  ================
Corner                                       Residue   Settling  Kickback residue
===========================================  ========  ========  ================
ss, 1.3 V, 0 C, low passives                 -1.37 %   5.25 ns   0.37 mV
tt, 1.3 V, 27 C, low passives                -1.42 %   5.25 ns
tt, 1.2 V, 27 C, low passives                          5.25 ns   0.36 mV
ss, 1.1 V, 0 C, low passives (ss_cold)       -0.54 %   5.25 ns
ff, 1.1 V, 0 C, low passives                           5.25 ns
tt, 1.2 V, 27 C, typical passives (tt)                 6.25 ns
ff, 1.3 V, 70 C, high passives (ff_hot)      +0.38 %   7.75 ns
ss, 1.3 V, 70 C, high passives                         7.75 ns
tt, 1.2 V, 27 C, high passives               +0.73 %   8.25 ns   0.33 mV
ss, 1.1 V, 0 C, high passives                +1.25 %   9.25 ns   0.31 mV
===========================================  ========  ========  ================

Every corner run settles within 9.25 ns. At the three crossings run with
both netlists the kickback residue (comparator_trip) fell from 0.47, 0.45
and 0.44 mV to 0.37, 0.36 and 0.33 mV. The two
capacitors add about 145 um2 of MIM, and the replica the same again. The
comparator's other figures were not rerun with the copy.
