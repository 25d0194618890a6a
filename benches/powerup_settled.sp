powerup_settled: whole circuit released from a settled supply
* ------------------------------------------------------------------------------
*  powerup_settled.sp   start-up with the supply up and the core at rest
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

* The operating point is taken at full supply with VREF settled, so every
* floating node of the core starts at its rest level, as after a long reset
* or a slow supply ramp. Reset and ref_good are released at 1 us.
.param iload        = 300n
.param supply_start = {vdd}
.param tramp        = 1u
.param vref_start   = 0.75
.param vref_delay   = 0.5u
.param vref_end     = 1u
.param tgood        = 1u
.param trelease     = 1u

xdut vdda 0 vref vbb pump_clk strobe coarse below kabnegbiaspump

* The run stops 2 us after VBB first reaches the set point, which covers the
* pump-down and the landing burst. The timer charges at 1 V/us from then on;
* its resistor only gives the operating point a path. The timer holds itself
* once started, so it is kept off until the release, or the operating point
* could settle on a started timer.
btimer 0 land_timer i = (time > {trelease} && (v(vbb) < -1.495 || v(land_timer) > 0.05)) ? 1u : 0
ctimer land_timer 0 1p
rtimer land_timer 0 1G

.control
save v(vbb) v(pump_clk) v(below) v(xdut.vneg1) v(land_timer)
stop when v(land_timer) > 2
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata powerup_settled.dat v(vbb) v(pump_clk) v(below) v(xdut.vneg1)
.endc
.end
