clock_driver testbench: plate crossing, switch-phase nesting and charge

* ------------------------------------------------------------------------------
*  clock_driver.sp   plate and switch-phase timing
* ------------------------------------------------------------------------------

.param period = 100n
.param edge   = 1n
.param bursts = 6

* The kit's poly resistor model can overflow in the first Newton steps of the
* operating point and settle on a false state of kilovolts, so the operating
* point goes straight to gmin stepping. Gear integration, as in the core and
* whole-circuit benches, keeps the delay nodes out of a false state.
.options noopiter method=gear

* ------------------------------------------------------------------------------
*  Supply and clock
* ------------------------------------------------------------------------------
* Six clocks, then the clock stays low so that the stopped state is checked.
vsupply vdda 0 {vdd}
vclock  clk_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period} {bursts})
rclock  clk_source clk 50

xdut vdda 0 clk p pb ga gb clock_driver

* ------------------------------------------------------------------------------
*  Loads
* ------------------------------------------------------------------------------
cplate_p  p  0 0.9p
cplate_pb pb 0 0.9p
cshift_a  ga 0 10f
cshift_b  gb 0 10f

.save v(vdda) v(clk) v(p) v(pb) v(ga) v(gb) i(vsupply)

.control
tran 0.05n 900n

let vdd   = v(vdda)[0]
let high  = 0.9 * vdd
let half  = 0.5 * vdd
let low   = 0.1 * vdd

* Fourth clock, settled: rises at 400 ns, falls at 450 ns
meas tran cd_cross_rise find v(p) when v(p)=v(pb) td=395n rise=1
meas tran cd_cross_fall find v(p) when v(p)=v(pb) td=445n fall=1

meas tran cd_p_rise_10  when v(p)=low  td=395n rise=1
meas tran cd_p_rise_90  when v(p)=high td=395n rise=1
meas tran cd_p_fall_90  when v(p)=high td=445n fall=1
meas tran cd_p_fall_10  when v(p)=low  td=445n fall=1
meas tran cd_pb_fall_90 when v(pb)=high td=395n fall=1
meas tran cd_pb_fall_10 when v(pb)=low  td=395n fall=1
meas tran cd_pb_rise_10 when v(pb)=low  td=445n rise=1
meas tran cd_pb_rise_90 when v(pb)=high td=445n rise=1

meas tran cd_ga_rise when v(ga)=half td=395n rise=1
meas tran cd_ga_fall when v(ga)=half td=445n fall=1
meas tran cd_gb_fall when v(gb)=half td=395n fall=1
meas tran cd_gb_rise when v(gb)=half td=445n rise=1

meas tran cd_charge integ i(vsupply) from=400n to=500n

* Crossing, farther of the two edges from mid-rail
let cross_rise = cd_cross_rise / vdd
let cross_fall = cd_cross_fall / vdd
let cross = cross_rise
if abs(cross_fall - 0.5) gt abs(cross_rise - 0.5)
  let cross = cross_fall
end

* Least ga, gb separation, both orders
let gap = cd_ga_rise - cd_gb_fall
if cd_gb_rise - cd_ga_fall lt gap
  let gap = cd_gb_rise - cd_ga_fall
end

* Least margin inside the plate phase: a switch phase may rise only once its
* plate is above 90 % and must fall before its plate leaves 90 %
let nest = cd_ga_rise - cd_p_rise_90
if cd_p_fall_90 - cd_ga_fall lt nest
  let nest = cd_p_fall_90 - cd_ga_fall
end
if cd_gb_rise - cd_pb_rise_90 lt nest
  let nest = cd_gb_rise - cd_pb_rise_90
end
if cd_pb_fall_90 - cd_gb_fall lt nest
  let nest = cd_pb_fall_90 - cd_gb_fall
end

* Slowest plate edge, 10 to 90 %
let slow = cd_p_rise_90 - cd_p_rise_10
if cd_p_fall_10 - cd_p_fall_90 gt slow
  let slow = cd_p_fall_10 - cd_p_fall_90
end
if cd_pb_fall_10 - cd_pb_fall_90 gt slow
  let slow = cd_pb_fall_10 - cd_pb_fall_90
end
if cd_pb_rise_90 - cd_pb_rise_10 gt slow
  let slow = cd_pb_rise_90 - cd_pb_rise_10
end

* Supply charge per period, and the part left after the two plate loads
let charge   = -cd_charge
let overhead = charge - 2 * 0.9e-12 * vdd

* Stopped state at the end: p low, pb high, ga low, gb high
let final = length(time) - 1
let stopped = (v(p)[final] lt low) and (v(pb)[final] gt high) and (v(ga)[final] lt low) and (v(gb)[final] gt high)

let gap_ns      = gap * 1e9
let nest_ns     = nest * 1e9
let edge_ns     = slow * 1e9
let charge_pc   = charge * 1e12
let overhead_pc = overhead * 1e12
echo "cd_cross_frac = $&cross"
echo "cd_gap_ns = $&gap_ns"
echo "cd_nest_ns = $&nest_ns"
echo "cd_edge_ns = $&edge_ns"
echo "cd_charge_pc = $&charge_pc"
echo "cd_overhead_pc = $&overhead_pc"
echo "cd_stopped = $&stopped"
.endc

.end
