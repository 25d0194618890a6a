* ------------------------------------------------------------------------------
*  stop.spice   end a run after a count of decisions reading 1
* ------------------------------------------------------------------------------

* below is read at each falling strobe, and each 0 to 1 of that reading counts.
* stop_second and stop_fifth rise one strobe period after the second and the
* fifth count, so that the run still holds the decision that made the count.
astop_in     [%vd(below 0) %vd(strobe 0)] [stop_below stop_strobe] stop_sense
astop_fall   stop_strobe stop_sample stop_invert
astop_read   stop_below stop_sample NULL NULL sampled NULL stop_flop
astop_c0     count0_n sampled  NULL NULL count0 count0_n stop_flop
astop_c1     count1_n count0_n NULL NULL count1 count1_n stop_flop
astop_c2     count2_n count1_n NULL NULL count2 count2_n stop_flop
astop_two    [count1 count2] second stop_or
astop_five   [count2 count0] fifth stop_and
astop_done2  second stop_sample NULL NULL done_second NULL stop_flop
astop_done5  fifth stop_sample NULL NULL done_fifth NULL stop_flop
astop_out    [done_second done_fifth] [stop_second stop_fifth] stop_drive

.model stop_sense  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model stop_invert d_inverter rise_delay=1p fall_delay=1p
.model stop_and    d_and rise_delay=1p fall_delay=1p
.model stop_or     d_or rise_delay=1p fall_delay=1p
.model stop_flop   d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model stop_drive  dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
