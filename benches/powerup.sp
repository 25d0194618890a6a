powerup: whole circuit from a supply ramp to regulation
* ------------------------------------------------------------------------------
*  powerup.sp   pump-down, vbb_ok and final band error
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

.param iload      = 100n
.param tramp      = 1u
.param vref_start = 0
.param vref_delay = 0
.param vref_end   = {tramp}
.param tgood      = 1.5u
.param trelease   = 2u

xdut vdda 0 vref vbb pump_clk strobe coarse below kabnegbiaspump

* The run stops 10 us after vbb_ok rises, which gives the measure its settled
* window. The timer charges at 1 V/us while vbb_ok is high; its resistor only
* gives the operating point a path (1 ms time constant).
btimer 0 ok_timer i = v(vbb_ok) > {vdd/2} ? 1u : 0
ctimer ok_timer 0 1p
rtimer ok_timer 0 1G

.control
save v(vbb) v(pump_clk) v(vbb_ok) v(vlogic) v(strobe) v(coarse) v(below) v(xdut.vneg1) v(ok_timer)
stop when v(ok_timer) > 10.5
tran 10n 70u
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vbb) v(pump_clk) v(vbb_ok) v(vlogic) v(strobe) v(coarse) v(below) v(xdut.vneg1)
.endc
.end
