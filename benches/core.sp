core: pump core alone, clocked continuously from power-up
* ------------------------------------------------------------------------------
*  core.sp   pump-down into 20 pF and the load, open-circuit levels
* ------------------------------------------------------------------------------

.include ../netlist/pump_core.spice

.param iload = 400n
.param cout  = 20p

* The kit's poly resistor model can overflow in the first Newton steps of the
* operating point, so the operating point goes straight to gmin stepping.
* Gear integration, as in the whole-circuit benches, keeps the delay chain of
* the extracted clock driver out of a false state.
.options noopiter method=gear

* ------------------------------------------------------------------------------
*  Supply, clock and load
* ------------------------------------------------------------------------------
* The clock starts 1 us after the supply ramp, through 50 ohm with 1 ns edges
* into a kit buffer, as the controller's output drives the core.
vvdda   vdda   0 pwl(0 0 1u {vdd})
vclk    clk_source 0 pulse(0 {vdd} 2u 1n 1n 49n 100n)
rclk    clk_source clk 50
xbuffer clk 0 0 vdda vdda pump_clk sky130_fd_sc_hd__buf_4

xcore vdda 0 pump_clk vneg1 vbb pump_core

cload vbb 0 {cout}
rload vbb 0 {1.5/max(iload, 1e-15)}

.save v(vbb) v(vneg1) v(pump_clk)

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
* The first run stops once VBB is past -1.40 V. The second leaves the output
* open and loads it with 2 pF, so that it settles to its open-circuit level
* within the run.
.control
stop when v(vbb) < -1.40
tran 10n 40u
let half = vecmax(v(pump_clk)) / 2
meas tran clock_start when v(pump_clk)=$&half rise=1
meas tran reached when v(vbb)=-1.35 fall=1
let t_pumpdown = (reached - clock_start) * 1e6
echo "t_pumpdown = $&t_pumpdown"

delete all
alterparam iload = 0
alterparam cout = 2p
reset
tran 10n 20u
meas tran voc_vbb avg v(vbb) from=18u to=20u
meas tran voc_vneg1 avg v(vneg1) from=18u to=20u
echo "voc_vbb = $&voc_vbb"
echo "voc_vneg1 = $&voc_vneg1"
.endc

.end
