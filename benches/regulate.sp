regulate: limit cycles from VBB preset to -1.40 V
* ------------------------------------------------------------------------------
*  regulate.sp   band edges, ripple and supply current
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

* Trapezoidal integration in place of the stimulus's Gear: the regulation
* figures stay within a few millivolts and a fifth less CPU time is spent,
* which counts here because regulate makes most of the sign-off runs.
.options method=trap

* The reference is steady from the operating point on. A ramp would kick the
* tap through the speed-up capacitors, and the tap then takes microseconds to
* settle through 5 Mohm. The supplies still ramp, so that no latch starts
* metastable.
.param iload      = 100n
.param tramp      = 0.5u
.param vref_start = 0.75
.param vref_delay = 0
.param vref_end   = {tramp}
.param tgood      = 0.5u
.param trelease   = 1u

xdut vdda 0 vref vbb pump_clk strobe coarse below kabnegbiaspump
.ic v(vbb)=-1.40

* ------------------------------------------------------------------------------
*  End of run
* ------------------------------------------------------------------------------
* The fifth 0 to 1 of below comes after the coarse 1, the first 1 at the set
* point and three cycle starts, so the measure sees two whole cycles after
* the landing. A 1 held across the change of threshold only delays it.
.include stop.spice

.control
save v(vbb) v(strobe) v(coarse) v(below) v(vlogic) i(vvdda) v(stop_fifth)
stop when v(stop_fifth) > 0.5
tran 10n 60u
let idd = -i(vvdda)
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vbb) v(strobe) v(coarse) v(below) v(vlogic) idd
.endc
.end
