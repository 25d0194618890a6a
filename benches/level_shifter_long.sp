level_shifter_long testbench: shifter pair after 50 us of pumping

* ------------------------------------------------------------------------------
*  level_shifter_long.sp   cascode gate drift with pw2 pumped
* ------------------------------------------------------------------------------

.param period = 100n
.param start  = 2u
.param settle = 12u

* ------------------------------------------------------------------------------
*  Supply, clock and held output
* ------------------------------------------------------------------------------
* The clock starts 1 us after the supply ramp and runs without a gap, through
* 50 ohm with 1 ns edges into a kit buffer, as the controller drives the core.
vsupply vdda       0 pwl(0 0 1u {vdd})
vclock  clk_source 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
rclock  clk_source clk 50
xbuffer clk 0 0 vdda vdda pump_clk sky130_fd_sc_hd__buf_4

* Vbb is ramped to -1.50 V over the pump-down time and then held there
* through 10 kohm, as regulation holds it.
vhold   vbb_source 0 pwl(0 0 {start} 0 {settle} -1.5)
rhold   vbb_source vbb 10k
cload   vbb        0   20p

* ------------------------------------------------------------------------------
*  Pump core
* ------------------------------------------------------------------------------
* The three leaf blocks are wired as in pump_core, so that the shifters see
* the real nested phases, the real vneg1 and a pw2 pumped by its own pair.
xdriver vdda 0 pump_clk p pb ga gb clock_driver
xstage1 vdda 0 p pb vneg1 pump_stage1
xstage2 vdda 0 p pb ga gb vneg1 vbb pump_stage2

.save v(vdda) v(ga) v(gb) v(vneg1) v(vbb) v(xstage2.pw2)
.save v(xstage2.ga_hv) v(xstage2.gb_hv)
.save v(xstage2.xshift_a.cascode_gate) v(xstage2.xshift_b.cascode_gate)

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------
* Each figure is taken on two whole periods: the first after vbb has reached
* -1.50 V (early) and the last of the run (late). Delays run from the input's
* mid-rail crossing to the output's crossing of the middle of its swing from
* pw2 to vdda. The kicked gate level is taken where the output crosses the
* middle of its swing, and the rest level just before the input rises. Each
* figure is the worse of the two shifters: the later rise, the higher kicked
* gate and the rest level farther from gnd.
.control
set num_threads=1
tran 50p 50u

let high = v(vdda)[length(time) - 1]
let input_mid = high/2

foreach start_us 12 49.9
  set window = early
  if $start_us gt 12
    set window = late
  end
  let window_start = $start_us * 1u
  let window_end = window_start + 100n

  meas tran well_$window avg v(xstage2.pw2) from=$&window_start to=$&window_end > /dev/null
  meas tran vneg1_$window avg v(vneg1) from=$&window_start to=$&window_end > /dev/null
  let well = well_$window
  let output_mid = (high + well)/2

  * ga rises and falls inside the period, gb falls before ga rises
  meas tran a_in_$window when v(ga)=$&input_mid rise=1 td=$&window_start > /dev/null
  meas tran b_in_$window when v(gb)=$&input_mid rise=1 td=$&window_start > /dev/null
  meas tran a_out_$window when v(xstage2.ga_hv)=$&output_mid rise=1 td=$&window_start > /dev/null
  meas tran b_out_$window when v(xstage2.gb_hv)=$&output_mid rise=1 td=$&window_start > /dev/null
  let a_in = a_in_$window
  let b_in = b_in_$window
  let a_out = a_out_$window
  let b_out = b_out_$window

  let a_rest_at = a_in - 1n
  let b_rest_at = b_in - 1n
  meas tran a_rest_$window find v(xstage2.xshift_a.cascode_gate) at=$&a_rest_at > /dev/null
  meas tran b_rest_$window find v(xstage2.xshift_b.cascode_gate) at=$&b_rest_at > /dev/null
  meas tran a_kick_$window find v(xstage2.xshift_a.cascode_gate) at=$&a_out > /dev/null
  meas tran b_kick_$window find v(xstage2.xshift_b.cascode_gate) at=$&b_out > /dev/null

  let rise_a = a_out - a_in
  let rise_b = b_out - b_in
  let rise_ns = 1e9*(rise_a + rise_b + abs(rise_a - rise_b))/2
  let kick_a = a_kick_$window
  let kick_b = b_kick_$window
  let kick = (kick_a + kick_b + abs(kick_a - kick_b))/2
  let rest = a_rest_$window
  if abs(b_rest_$window) gt abs(rest)
    let rest = b_rest_$window
  end
  let rail = vneg1_$window

  echo "lsl_rise_ns_$window = $&rise_ns"
  echo "lsl_gate_kick_v_$window = $&kick"
  echo "lsl_gate_rest_v_$window = $&rest"
  echo "lsl_pw2_v_$window = $&well"
  echo "lsl_vneg1_v_$window = $&rail"
end
rusage time
.endc

.end
