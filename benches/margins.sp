margins: stage-2 switch gates against the plates during pump-down
* ------------------------------------------------------------------------------
*  margins.sp   ga_hv and gb_hv nesting inside p and pb, real path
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

xdut vdda 0 vref vbb pump_clk strobe coarse below kabnegbiaspump

* Inner nets carry the names of the extracted core, where x1/n of the
* schematic becomes x1_n. The run ends in pump-down, while the clock runs
* eight periods in ten.
.control
save v(vdda) v(xdut.xcore.p) v(xdut.xcore.xstage2_ga_hv) v(xdut.xcore.xstage2_gb_hv) v(xdut.xcore.xstage2_pw2)
tran 0.2n 10u
let p = v(xdut.xcore.p)
let ga_hv = v(xdut.xcore.xstage2_ga_hv)
let gb_hv = v(xdut.xcore.xstage2_gb_hv)
let pw2 = v(xdut.xcore.xstage2_pw2)
set wr_singlescale
set wr_vecnames
wrdata margins.dat v(vdda) p ga_hv gb_hv pw2
.endc
.end
