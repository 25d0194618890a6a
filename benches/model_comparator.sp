model comparator: set-point and coarse thresholds from slow VBB ramps
* ------------------------------------------------------------------------------
*  model_comparator.sp   trip points, divider and comparator currents
* ------------------------------------------------------------------------------

.include ../netlist/divider.spice
.include ../netlist/comparator.spice

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

vvref  vref_source 0 0.75
rref   vref_source vref 10k

* 1.5 mV/us at VBB from -1.476 V to -1.524 V, so the tap falls by 0.5 mV a
* strobe from +8 mV to -8 mV. From 36 us VBB falls by 3 mV a strobe from
* -1.33 V to -1.43 V with the coarse threshold raised.
vbb    vbb_source 0 pwl(0 -1.476 3u -1.476 35u -1.524 36u -1.33 69u -1.43)
rbb    vbb_source vbb 10k
cbb    vbb 0 20p

* Strobe high for 100 ns each microsecond. From 36 us coarse rises a clock
* before each strobe and falls as it ends, as the controller drives it during
* pump-down.
vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 99n 1u)
rstrobe strobe_source strobe 50
vcoarse coarse_source 0 pulse(0 {vdd} 36.9u 1n 1n 199n 1u)
rcoarse coarse_source coarse 50

* ------------------------------------------------------------------------------
*  Divider and comparator
* ------------------------------------------------------------------------------
xdivider vref tap vbb 0 divider
xdut     vdda 0 strobe coarse tap below comparator

* below drives a kit buffer from vdda, as the controller's flop input
xload    below 0 0 vdda vdda below_load sky130_fd_sc_hd__buf_1
cwire    below 0 2f

.options method=gear trtol=1
.save v(vref) v(vbb) v(strobe) v(coarse) v(below) i(vdda) i(vvref)

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
* The decisions are read from the table, 95 ns after each strobe rises. The
* currents are taken over the set-point ramp, one strobe a microsecond.
.control
tran 1n 69u 0 5n
meas tran comparator_supply avg i(vdda) from=3u to=35u
meas tran divider_source avg i(vvref) from=3u to=35u
meas tran divider_top avg v(vref) from=3u to=35u
meas tran divider_bottom avg v(vbb) from=3u to=35u
set wr_singlescale
set wr_vecnames
wrdata model_comparator.dat v(vref) v(vbb) v(strobe) v(coarse) v(below)
.endc

.end
