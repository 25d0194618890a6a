overshoot: pump-down with the pump clock held after reset
* ------------------------------------------------------------------------------
*  overshoot.sp   lowest VBB for each position of the set-point crossing
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

.param iload      = 0
.param tramp      = 1u
.param vref_start = 0
.param vref_delay = 0
.param vref_end   = {tramp}
.param tgood      = 1.5u
.param trelease   = 2u
.param hold       = 0

* The first pump pulse after reset comes at trelease + 550 ns, two clocks of
* reset synchroniser included. Holding the pump clock for hold clocks drops
* that many pulses from the first strobe periods, which moves the set-point
* crossing through the period. Moving the reset release would not, because
* the controller counts from it.
vrelease release_source 0 pwl(0 0 {trelease+520n+hold*100n} 0 {trelease+521n+hold*100n} {vdd})
rrelease release_source release 50
xhold pump_clk release 0 0 vlogic vlogic held_clk sky130_fd_sc_hd__and2_4

xdut vdda 0 vref vbb held_clk strobe coarse below kabnegbiaspump

* The second 0 to 1 of below is the first 1 at the set point, unless a 1 is
* held across the change of threshold, which only delays the end.
.include stop.spice

.control
save v(vbb) v(held_clk) v(vlogic) v(strobe) v(coarse) v(below) v(stop_second)
stop when v(stop_second) > 0.5
tran 10n 30u
set wr_singlescale
set wr_vecnames
wrdata overshoot.dat v(vbb) v(held_clk) v(vlogic) v(strobe) v(coarse) v(below)
.endc
.end
