* ------------------------------------------------------------------------------
*  stimulus.spice   supplies, reference, clock, controller and load
* ------------------------------------------------------------------------------

* Set by the deck: tramp (supply ramp), vref_start, vref_delay and vref_end
* (the reference holds vref_start until vref_delay, then ramps to 0.75 V at
* vref_end), tgood (ref_good rise, once VREF has settled) and trelease (reset
* release). A deck may also set supply_start, the supplies' level at the
* operating point (0 V unless set).
.param supply_start = 0

* The kit's poly resistor model can overflow in the first Newton steps of the
* operating point (seen in a mismatch sample at ss_cold), so the operating
* point goes straight to gmin stepping. With trapezoidal integration the
* extracted clock driver once jumped, in a quiet stretch of its delay chain,
* to a false state with its drive node at 3.6 V, and stayed there; Gear
* integration did not.
.options noopiter method=gear

* supplies; the controller has its own so that idd is the analog current alone
vvdda   vdda   0 pwl(0 {supply_start} {tramp} {vdd})
vvlogic vlogic 0 pwl(0 {supply_start} {tramp} {vdd})

* reference through 10 kohm
vvref vref_source 0 pwl(0 {vref_start} {vref_delay} {vref_start} {vref_end} 0.75)
rvref vref_source vref 10k

* 10 MHz clock through 50 ohm. Its breakpoints also hold the time step down
* around every clock edge of the core. A smooth clock of the same edges saved
* a fifth of the run time but let the solver step over an edge of the clock
* driver and settle on a false state.
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50
* reference good and reset released at falling clock edges
vgood good_source 0 pwl(0 0 {tgood} 0 {tgood+1n} {vdd})
rgood good_source ref_good 50
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrst rst_source rst_n 50

* controller, co-simulated
xcontrol vlogic 0 clk rst_n ref_good below pump_clk strobe coarse vbb_ok controller

* load: 20 pF and a resistor drawing iload at -1.5 V
cload vbb 0 20p
rload vbb 0 {1.5/max(iload, 1e-15)}
