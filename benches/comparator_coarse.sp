comparator_coarse testbench: trip point with the coarse threshold raised
* ------------------------------------------------------------------------------
*  comparator_coarse.sp   VBB threshold while coarse pulses
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

vref   vref_source 0 0.75
rref   vref_source vref 10k

* 2.5 mV of VBB from one strobe to the next, from -1.20 V to -1.45 V
vbb    vbb_source 0 pwl(0 -1.20 4u -1.20 104u -1.45)
rbb    vbb_source vbb 10k
cbb    vbb 0 20p

* coarse rises a clock before each strobe and falls as it ends, as the
* controller drives it during pump-down
vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 99n 1u)
rstrobe strobe_source strobe 50
vcoarse coarse_source 0 pulse(0 {vdd} 0.9u 1n 1n 199n 1u)
rcoarse coarse_source coarse 50

* ------------------------------------------------------------------------------
*  Divider and comparator
* ------------------------------------------------------------------------------
xdivider vref tap vbb 0 divider
xdut     vdda 0 strobe coarse tap below comparator
xload    below 0 0 vdda vdda below_seen sky130_fd_sc_hd__buf_1

.save v(vbb) v(below) v(strobe)

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
* The threshold is VBB at the first decision that reads 1.
.control
tran 2n 104u 0 5n
let half = vecmax(v(strobe)) / 2
meas tran crossing when v(below)=$&half rise=1
meas tran comp_coarse_v find v(vbb) at=crossing
echo "comp_coarse_v = $&comp_coarse_v"
.endc

.end
