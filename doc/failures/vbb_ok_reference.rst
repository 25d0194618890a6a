vbb_ok against a rising reference
=================================

1. Failure
----------

vbb_ok followed the loop, not the band. With rst_n released while VREF was
still rising (at 0.40 V, say), the loop settled at VBB = -2 VREF = -0.80 V,
below read 1 and then 0, the band detector armed, and vbb_ok rose eight
decisions later with VBB 0.55 V outside the band. It stayed up while VREF
rose, and a reference at 0.90 V would have given vbb_ok at -1.80 V. The
powerup bench ramped VREF within 1 us and released reset at 2 us, so no bench
saw it. The finding is T1 of the review of the first build.

2. Cause
--------

The comparator compares VBB with -2 VREF and nothing else, so the controller
cannot tell a settled loop around a wrong reference from regulation at the
set point. The band detector took below = 1 and then 0 as proof of the set
point.

3. Fix
------

burst_ctrl has an input ref_good, which must stay 0 until VREF has settled
within its tolerance. It passes two flops, and while it reads 0 the
controller is held in its reset state with the pump stopped and vbb_ok at 0.
Its rise starts the normal sequence from PUMPDOWN. rst_n is released through
a reset synchroniser of two flops in the same change, which moves the first
pump pulse from 350 ns to 550 ns after the release. The logic bench ramps VREF
over 198 us after the reset release with ref_good rising once it has settled,
and the powerup_ref_ramp bench of benches/whole.toml runs the same sequence on
the transistors.
