regulate_offset: regulation with a random comparator offset for each decision
* ------------------------------------------------------------------------------
*  regulate_offset.sp   ripple against comparator noise
* ------------------------------------------------------------------------------

* ngspice devices are silent in transient, so the comparator's noise enters
* as a Gaussian offset at the tap that changes between decisions, with the rms
* of offset_rms. trrandom repeats with the run's seed.

.include controller.spice
.include stimulus.spice

.param iload      = 300n
.param tramp      = 0.5u
.param vref_start = 0.75
.param vref_delay = 0
.param vref_end   = {tramp}
.param tgood      = 0.5u
.param trelease   = 1u
.param offset_rms = 1m

* the analog top, with the offset between the tap and the comparator
xcore       vdda 0 pump_clk vneg1 vbb pump_core
xdivider    vref tap vbb 0 divider
* The random source steps between decisions, 25 ns away from any clock edge,
* because a step on a clock breakpoint stopped the solver. Its value reaches
* the tap through an RC of 1 ns.
voffset     offset_raw 0 dc 0 trrandom(2 1u 0.625u {offset_rms} 0)
roffset     offset_raw offset 1k
coffset     offset 0 1p
eoffset     tap_seen tap offset 0 1
xcomparator vdda 0 strobe coarse tap_seen below comparator
.ic v(vbb)=-1.40

.control
save v(vbb) v(strobe) v(coarse) v(below) v(vlogic) i(vvdda)
tran 10n 70u
let idd = -i(vvdda)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vbb) v(strobe) v(coarse) v(below) v(vlogic) idd
.endc
.end
