regulate_long: 160 us of limit cycles with comparator noise
* ------------------------------------------------------------------------------
*  regulate_long.sp   ripple over the repeating pattern
* ------------------------------------------------------------------------------

.include ../netlist/kabnegbiaspump.spice
.include controller.spice
.include stimulus.spice

* Trapezoidal integration, as in regulate
.options method=trap

.param iload      = 300n
.param tramp      = 0.5u
.param vref_start = 0.75
.param vref_delay = 0
.param vref_end   = {tramp}
.param tgood      = 0.5u
.param trelease   = 1u

xdut vdda 0 vref_seen vbb pump_clk strobe coarse below kabnegbiaspump
.ic v(vbb)=-1.40

* ------------------------------------------------------------------------------
*  Comparator noise
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the comparator's input noise
* (noise_rms at the tap, a .noise estimate) enters as a seeded Gaussian step on
* the reference, in series with its 10 kohm, that changes between decisions.
* The tap takes 2/3 of the reference, hence the factor 1.5. Steps fall 25 ns
* away from any clock edge.
vnoise vref_seen vref dc 0 trrandom(2 1u 0.625u {1.5*noise_rms} 0)

.control
save v(vbb) v(strobe) v(coarse) v(below) v(vlogic) v(pump_clk)
tran 10n 160u
set wr_singlescale
set wr_vecnames
wrdata regulate.dat v(vbb) v(strobe) v(coarse) v(below) v(vlogic) v(pump_clk)
.endc
.end
