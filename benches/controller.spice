* ------------------------------------------------------------------------------
*  controller.spice   burst_ctrl co-simulated through d_cosim
* ------------------------------------------------------------------------------

* The bridges switch at vdd / 2 and drive 0 to vdd, so vlogic must sit at the
* corner's vdd once it has settled.
.subckt controller vlogic gnd clk rst_n ref_good below pump_clk strobe coarse vbb_ok

* ------------------------------------------------------------------------------
*  Input bridges
* ------------------------------------------------------------------------------

* Equal thresholds leave no unknown band, because an unknown clock would count
* as a rising edge in Icarus.
ainputs [%vd(clk gnd) %vd(rst_n gnd) %vd(ref_good gnd) %vd(below gnd)] [clk_d rst_n_d ref_good_d below_d] controller_sense
.model controller_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* below sees the input of a kit cell, as it does on the chip
xbelow_load below gnd gnd vlogic vlogic below_seen sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
*  RTL in Icarus
* ------------------------------------------------------------------------------

alogic [clk_d rst_n_d ref_good_d below_d] [pump_clk_d strobe_d coarse_d vbb_ok_d] controller_rtl
.model controller_rtl d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/burst_ctrl_cosim.vvp"]

* ------------------------------------------------------------------------------
*  Output bridges and kit buffers
* ------------------------------------------------------------------------------

aoutputs [pump_clk_d strobe_d coarse_d vbb_ok_d] [pump_clk_b strobe_b coarse_b vbb_ok_b] controller_drive
.model controller_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xpump   pump_clk_b gnd gnd vlogic vlogic pump_clk sky130_fd_sc_hd__buf_4
xstrobe strobe_b   gnd gnd vlogic vlogic strobe   sky130_fd_sc_hd__buf_2
xcoarse coarse_b   gnd gnd vlogic vlogic coarse   sky130_fd_sc_hd__buf_2
xok     vbb_ok_b   gnd gnd vlogic vlogic vbb_ok   sky130_fd_sc_hd__buf_2

.ends controller
