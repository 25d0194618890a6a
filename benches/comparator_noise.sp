comparator noise: input-referred noise at the tap, estimated from .noise
* ------------------------------------------------------------------------------
*  comparator_noise.sp   noise estimate of the integration phase
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figures here are an estimate. One comparator is held at a
* DC operating point that stands in for the start of a decision: strobe high,
* the side nodes at side_level and the outputs at 0 V. The noise current of
* its input pair and loads into the side nodes is referred to the tap by
* .noise and integrated up to 1/(2 T), the noise bandwidth of an integration
* over T. A second, clocked comparator gives T, from the release of the side
* resets to the first output rising through a tenth of vdda.
*
* The body of res_xhigh_po is a voltage-dependent resistor, which makes no
* noise in ngspice, so the kT/C of the tap and that of the replica on the
* ground input are added by hand, and both inputs of the held comparator are
* driven from ideal sources. The divider and the clocked comparator's replica
* go through .noise as a check. Of their poly resistors only the 10 kohm
* res_high_po of the replica makes noise.

.param side_level   = 0.2
.csparam input_cap  = 300f
.csparam lowest     = 1k

* ------------------------------------------------------------------------------
*  Supply
* ------------------------------------------------------------------------------
vdda    vdda 0 {vdd}

* ------------------------------------------------------------------------------
*  Comparator held in its integration phase
* ------------------------------------------------------------------------------
vtap    tap    0 dc 0 ac 1
vground xdut.ref 0 0
vhigh   strobe_high 0 {vdd}
xdut    vdda 0 strobe_high 0 tap below comparator
xload   below 0 0 vdda vdda below_load sky130_fd_sc_hd__buf_1

vside_t xdut.side_t 0 {side_level}
vside_r xdut.side_r 0 {side_level}
vout_t  xdut.out_t  0 0
vout_r  xdut.out_r  0 0

* difference of the side currents as a voltage, 1 V per A
hside_t side_current side_mid vside_t 1
hside_r side_mid     0        vside_r -1

* ------------------------------------------------------------------------------
*  Clocked comparator for the integration time
* ------------------------------------------------------------------------------
vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 99n 1u)
rstrobe strobe_source strobe 50
xtiming vdda 0 strobe 0 0 timing_below comparator
xtiming_load timing_below 0 0 vdda vdda timing_load sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
*  Divider alone, for its resistor noise
* ------------------------------------------------------------------------------
vcheck_ref check_ref 0 0.75
vcheck_bb  check_bb  0 -1.5
xcheck     check_ref check_tap check_bb 0 divider

.options sparse method=gear trtol=1

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
.control

* operating point, checked because the poly model can settle at a false one
op
let pair_current = i(vside_t) + i(vside_r)
let held = (abs(v(check_tap)) lt 0.01) and (abs(v(xtiming.ref)) lt 0.01) and (pair_current gt 0)
let comp_noise_pair_ua = pair_current * 1e6
set held = "$&held"
set pair_ua = "$&comp_noise_pair_ua"

* integration time of the clocked copy
save v(strobe) v(xtiming.reset_s) v(xtiming.out_t) v(xtiming.out_r)
tran 0.05n 1.1u 0 0.1n
let threshold = vecmax(v(strobe)) / 2
let onset = vecmax(v(strobe)) / 10
meas tran released when v(xtiming.reset_s)=$&threshold fall=1 from=1u
meas tran latched_t when v(xtiming.out_t)=$&onset rise=1 from=1u
meas tran latched_r when v(xtiming.out_r)=$&onset rise=1 from=1u
let latched = latched_t
if latched_r lt latched_t
  let latched = latched_r
end
let integration = latched - released
let bandwidth = 1 / (2 * integration)
let comp_noise_tint_ns = integration * 1e9
let comp_noise_bw_mhz = bandwidth * 1e-6
set tint_ns = "$&comp_noise_tint_ns"
set bw_mhz = "$&comp_noise_bw_mhz"
set upper = "$&bandwidth"

* comparator devices in that band, referred to the tap
save all
noise v(side_current) vtap dec 20 $&lowest $upper 1
let comp_noise_comparator_mv = inoise_total * 1e3
let flicker_t1 = inoise_total.m.xdut.xinput_t1.msky130_fd_pr__pfet_01v8.1overf
let flicker_t2 = inoise_total.m.xdut.xinput_t2.msky130_fd_pr__pfet_01v8.1overf
let flicker_r1 = inoise_total.m.xdut.xinput_r1.msky130_fd_pr__pfet_01v8.1overf
let flicker_r2 = inoise_total.m.xdut.xinput_r2.msky130_fd_pr__pfet_01v8.1overf
let comp_noise_flicker_mv = sqrt(flicker_t1 ^ 2 + flicker_t2 ^ 2 + flicker_r1 ^ 2 + flicker_r2 ^ 2) * 1e3
set comparator_mv = "$&comp_noise_comparator_mv"
set flicker_mv = "$&comp_noise_flicker_mv"

* what the replica and the divider make at their nodes over the same band
noise v(xtiming.ref) vtap dec 20 $&lowest $upper 1
let comp_noise_replica_mv = onoise_total * 1e3
set replica_mv = "$&comp_noise_replica_mv"
noise v(check_tap) vtap dec 20 $&lowest $upper 1
let comp_noise_divider_mv = onoise_total * 1e3
set divider_mv = "$&comp_noise_divider_mv"

* kT/C of the tap and of the replica, added in quadrature
let kelvin = $temp + 273.15
let comp_noise_ktc_mv = sqrt(1.380649e-23 * kelvin / input_cap) * 1e3
let comp_noise_mv = sqrt($comparator_mv ^ 2 + 2 * comp_noise_ktc_mv ^ 2)

if $held
  echo "comp_noise_mv = $&comp_noise_mv"
  echo "comp_noise_comparator_mv = $comparator_mv"
  echo "comp_noise_flicker_mv = $flicker_mv"
  echo "comp_noise_ktc_mv = $&comp_noise_ktc_mv"
  echo "comp_noise_tint_ns = $tint_ns"
  echo "comp_noise_bw_mhz = $bw_mhz"
  echo "comp_noise_pair_ua = $pair_ua"
  echo "comp_noise_replica_mv = $replica_mv"
  echo "comp_noise_divider_mv = $divider_mv"
end
.endc
.end
