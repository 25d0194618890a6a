powerup_ref_ramp: power-up with the reference rising slowly after reset release
* ------------------------------------------------------------------------------
*  powerup_ref_ramp.sp   vbb_ok held until VREF has settled
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

* VREF stays at 0 V until 2 us and reaches 0.75 V at 200 us. ref_good rises
* 5 us after that, and the controller waits for it, so the pump-down only
* starts then.
.param iload      = 100n
.param tramp      = 1u
.param vref_start = 0
.param vref_delay = 2u
.param vref_end   = 200u
.param tgood      = 205u
.param trelease   = 2u

xdut vdda 0 vref vbb pump_clk strobe coarse below kabnegbiaspump

* The run stops 10 us after vbb_ok rises, as in powerup.
btimer 0 ok_timer i = v(vbb_ok) > {vdd/2} ? 1u : 0
ctimer ok_timer 0 1p
rtimer ok_timer 0 1G

.control
save v(vbb) v(pump_clk) v(vbb_ok) v(vlogic) v(strobe) v(coarse) v(below) v(xdut.vneg1) v(vref) v(ok_timer)
stop when v(ok_timer) > 10.5
tran 10n 270u
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vbb) v(pump_clk) v(vbb_ok) v(vlogic) v(strobe) v(coarse) v(below) v(xdut.vneg1) v(vref)
.endc
.end
