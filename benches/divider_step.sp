divider_step testbench: tap level, divider current and step settling

* ------------------------------------------------------------------------------
*  divider_step.sp   tap response to a 50 mV VBB step
* ------------------------------------------------------------------------------

.param vref_level = 0.75
.param vbb_level  = -1.5
.param vbb_step   = 0.05
.param step_time  = 2u
.param step_edge  = 1n
.csparam step_at = {step_time}

* ------------------------------------------------------------------------------
*  Sources and load
* ------------------------------------------------------------------------------
vreference vref_source 0 {vref_level}
rreference vref_source vref 10k
vbody      vbb 0 pwl(0 {vbb_level} {step_time} {vbb_level} {step_time+step_edge} {vbb_level+vbb_step})

* The comparator is the tap's load, resting in reset as it does between strobes
vsupply    vdda 0 {vdd}
xload      vdda 0 0 0 tap below comparator

xdut vref tap vbb 0 divider

.save v(tap) v(vref) i(vbody)
.save v(xdut.upper_mid) v(xdut.lower_1) v(xdut.lower_2) v(xdut.lower_3)

.control
tran 0.5n 22u

* Operating point, checked because the poly model can settle at a false one
let nodes = vector(5)
let nodes[0] = abs(v(tap)[0])
let nodes[1] = abs(v(xdut.upper_mid)[0])
let nodes[2] = abs(v(xdut.lower_1)[0])
let nodes[3] = abs(v(xdut.lower_2)[0])
let nodes[4] = abs(v(xdut.lower_3)[0])
let node_max = vecmax(nodes)

* Before the step
meas tran div_tap_before avg v(tap)    from=1.5u to=1.95u
meas tran div_ibody      avg i(vbody)  from=1.5u to=1.95u
let current_na = div_ibody * 1e9

* Final value, 20 us (more than ten tap time constants) after the step
meas tran div_tap_after avg v(tap) from=21.5u to=22u
let swing     = div_tap_after - div_tap_before
let band      = 0.02 * abs(swing)
let error     = abs(v(tap) - div_tap_after)
let outside   = error gt band
let last_out  = vecmax(time * outside)
let settle_ns = (last_out - step_at) * 1e9

echo "div_tap_v = $&div_tap_before"
echo "div_current_na = $&current_na"
echo "div_settle_ns = $&settle_ns"
echo "div_node_max_v = $&node_max"
.endc

.end
