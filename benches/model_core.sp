model core: pump core with VNEG1 and VBB held at two levels each
* ------------------------------------------------------------------------------
*  model_core.sp   stage currents and supply charge at held outputs
* ------------------------------------------------------------------------------

.include ../netlist/pump_core.spice

.param vneg1_deep    = {-0.60 * vdd}
.param vneg1_shallow = {-0.25 * vdd}
.param vbb_deep      = -1.2
.param vbb_shallow   = -0.4

* The kit's poly resistor model can overflow in the first Newton steps of the
* operating point, and Gear integration keeps the extracted clock driver out
* of a false state, as in the core bench.
.options noopiter method=gear

* ------------------------------------------------------------------------------
*  Supply and clock
* ------------------------------------------------------------------------------
* The clock starts 1 us after the supply ramp, through 50 ohm with 1 ns edges
* into a kit buffer, as the controller's output drives the core.
vvdda   vdda   0 pwl(0 0 1u {vdd})
vclk    clk_source 0 pulse(0 {vdd} 2u 1n 1n 49n 100n)
rclk    clk_source clk 50
xbuffer clk 0 0 vdda vdda pump_clk sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
*  Held outputs
* ------------------------------------------------------------------------------
* Four segments of 2 us from the clock start: (deep, shallow), (shallow,
* shallow), (deep, deep) and (shallow, deep) for (VNEG1, VBB). Both stay at
* 0 V until the clock starts and then ramp over 1 us, and VBB ramps to its
* deep level over 1 us, as in a pump-down. Held below VNEG1 before the well
* pump of stage 2 runs, VBB forward-biases PW2 and stage 2 never starts.
vvneg1 vneg1 0 pwl(0 0 2u 0 3u {vneg1_deep}
+ 4u {vneg1_deep} 4.01u {vneg1_shallow}
+ 6u {vneg1_shallow} 6.01u {vneg1_deep}
+ 8u {vneg1_deep} 8.01u {vneg1_shallow})
vvbb vbb 0 pwl(0 0 2u 0 3u {vbb_shallow}
+ 6u {vbb_shallow} 7u {vbb_deep})

xcore vdda 0 pump_clk vneg1 vbb pump_core

* reservoir-sized MIM on a 1 V/us ramp, for the corner's capacitance
vprobe probe 0 pwl(0 0 1u 1)
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75

.save i(vvdda) i(vvneg1) i(vvbb) i(vprobe) v(vneg1) v(vbb)

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
* Each average takes the second half of its segment, ten whole clocks. Source
* currents are ngspice's, positive into the source's positive terminal.
.control
tran 10n 10u
meas tran probe_current avg i(vprobe) from=0.2u to=0.8u
let c_reservoir = -probe_current / 1e6
echo "c_reservoir = $&c_reservoir"
meas tran supply_idle avg i(vvdda) from=1.4u to=1.9u

meas tran vneg1_a avg v(vneg1) from=3u to=4u
meas tran vbb_a avg v(vbb) from=3u to=4u
meas tran supply_a avg i(vvdda) from=3u to=4u
meas tran vneg1_source_a avg i(vvneg1) from=3u to=4u
meas tran vbb_source_a avg i(vvbb) from=3u to=4u

meas tran vneg1_b avg v(vneg1) from=5u to=6u
meas tran vbb_b avg v(vbb) from=5u to=6u
meas tran supply_b avg i(vvdda) from=5u to=6u
meas tran vneg1_source_b avg i(vvneg1) from=5u to=6u
meas tran vbb_source_b avg i(vvbb) from=5u to=6u

meas tran vneg1_c avg v(vneg1) from=7u to=8u
meas tran vbb_c avg v(vbb) from=7u to=8u
meas tran supply_c avg i(vvdda) from=7u to=8u
meas tran vneg1_source_c avg i(vvneg1) from=7u to=8u
meas tran vbb_source_c avg i(vvbb) from=7u to=8u

meas tran vneg1_d avg v(vneg1) from=9u to=10u
meas tran vbb_d avg v(vbb) from=9u to=10u
meas tran supply_d avg i(vvdda) from=9u to=10u
meas tran vneg1_source_d avg i(vvneg1) from=9u to=10u
meas tran vbb_source_d avg i(vvbb) from=9u to=10u
.endc

.end
