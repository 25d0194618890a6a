Comparator side release
=======================

The comparator's side nodes (side_t, side_r) are the drains of the input
pair and of the NMOS that reset them to ground, so they carry n+ in the
substrate. Section 1 records the dip below ground that they showed at every
strobe, and section 2 the same fault in the delay of the clear pulse. All
figures are from the schematic, in the comparator_trip and
comparator_undecided testbenches with below loaded by a kit buffer input
(sky130_fd_sc_hd__buf_1 from vdda), unless stated otherwise.

1. Side nodes below ground
--------------------------

1.1 Failure
~~~~~~~~~~~

The side nodes fell to -0.42 V at tt and -0.52 V at ff_hot (comp_min_nplus
of comparator_trip, lowest node side_t) for about 1 ns after each strobe
rose. At ss_cold the lowest node was strobe_d (section 2). The stress bench
of the whole circuit at tt gave min_substrate_nplus = -0.431 V on side_r at
4.05 us, and the same dip set its largest 1.8 V stress (1.631 V, xinput_r1,
drain to body).

1.2 Cause
~~~~~~~~~

The side resets and the tail were switched by the same edge of strobe_b.
While the tail rose from its reset level (0.6 V) to vdda, the input channels
of 8 um2 a side formed and drew part of their charge through the drains. The
side nodes hold only a few femtofarads and were already floating, so the n+
junction of the reset drain clamped them near -0.5 V. Holding the resets on
for a fixed 1 to 2 ns removed the dip but, with minimum reset devices, raised
the offset at ff_hot to 5 to 7 mV sigma (16 mismatch samples of a balance
search on the same tap network), because the release of two devices with
about 56 mV sigma of threshold mismatch each then fell inside an integration
of about 1 ns.

1.3 Fix
~~~~~~~

The side resets (1/0.15 um) are gated by reset_s, which falls at the end of
the clear pulse, once the tail is on. The tail is 0.42/0.15 um, so the pair
current at ff_hot is smaller and the integration outlasts the release, and
the cross-coupled PMOS are 2/0.15 um, which lowers their share of the
offset. The table gives the lowest n+ node of the comparator before and after
the change.

=========================  ============  ============  ============
comp_min_nplus (V)         tt            ss_cold       ff_hot
=========================  ============  ============  ============
trip, before               -0.415        -0.323        -0.522
trip, after                -0.080        -0.069        -0.047
undecided, before          -0.434        -0.330        -0.526
undecided, after           -0.057        -0.049        -0.051
=========================  ============  ============  ============

After the change the lowest node is set, clear or out_r, never a side node.
What remains there is the coupling of fast logic edges into minimum gates.
Gate capacitance of 3.5 fF on hold and on below reduces it on those two
nodes. In the stress bench at tt no comparator node goes below -0.075 V
(set), below stays above -0.060 V with only the controller's bridge as its
load, and the largest 1.8 V stress falls to 1.517 V, now in stage 1.

The other comparator figures after the change are given below, from the
same runs. The offset sigma is comp_offset_mv of comparator_trip over 16
mismatch samples.

=====================================  ========  ========  ========
Figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
Decision for 2 mV at the tap (ns)      10.5      34.9      4.9
Trip shift from kickback (mV)          0.45      0.37      0.52
Undecided comparator reads below       0         0         0
Offset sigma at the inputs (mV)        3.13      3.20      3.30
Supply current (nA)                    117       89        160
=====================================  ========  ========  ========

The decision at ss_cold is slower than the 23 ns of the previous circuit,
because the narrower tail also limits the current there. Before the change
the supply current was 111, 82 and 150 nA.

2. Clear delay below ground
---------------------------

2.1 Failure
~~~~~~~~~~~

strobe_d, the delayed strobe that ends the clear pulse, fell to -0.33 V at
ss_cold and was the lowest n+ node there (comp_min_nplus -0.323 V).

2.2 Cause
~~~~~~~~~

Its inverter was made of 0.42/1 um devices. When strobe_b fell, the channel
charge of the long NMOS and the charge drawn by the forming channel of the
long PMOS landed on a node of about 3 fF.

2.3 Fix
~~~~~~~

The inverter is of minimum devices, and the delay comes from a 0.42/0.5 um
PMOS between vdda and the pull-up switch, whose channel charge stays off
strobe_d. The pull-up pair of the pulse gate is 0.84 um wide, so that the
shorter pulse still reaches vdda at ss_cold. strobe_d is no longer the lowest
node at any corner.
