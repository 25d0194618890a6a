comparator trip: VBB swept slowly across the set point
* ------------------------------------------------------------------------------
*  comparator_trip.sp   trip point and kickback at the divider tap
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

vref   vref_source 0 0.75
rref   vref_source vref 10k

* 1.5 mV/us at VBB, so 0.5 mV at the tap from one strobe to the next, down
* and back up across +/- 25 mV at the tap
vbb    vbb_source 0 pwl(0 -1.423 4u -1.423 104u -1.573 204u -1.423)
rbb    vbb_source vbb 10k
cbb    vbb 0 20p

vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 99n 1u)
rstrobe strobe_source strobe 50

* ------------------------------------------------------------------------------
*  Divider and comparator
* ------------------------------------------------------------------------------
xdivider vref tap vbb 0 divider
xdut     vdda 0 strobe 0 tap below comparator

* below drives a kit buffer from vdda, as the controller's flop input
xload    below 0 0 vdda vdda below_load sky130_fd_sc_hd__buf_1
cwire    below 0 2f

.save v(vref) v(vbb) v(tap) v(xdut.ref) v(strobe) v(below) v(vdda) i(vdda)
.save v(xdut.strobe_b) v(xdut.side_t) v(xdut.side_r) v(xdut.out_t) v(xdut.out_r)
.save v(xdut.sense_t) v(xdut.sense_r) v(xdut.set) v(xdut.clear) v(xdut.strobe_d)
.save v(xdut.reset_s) v(xdut.pulse) v(xdut.hold)
.options method=gear trtol=1

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
.control
tran 1n 204u 0 5n

* supply current over ten strobes reading 0
meas tran supply avg i(vdda) from=4u to=14u
let comp_idd_na = -supply * 1e9
echo "comp_idd_na = $&comp_idd_na"

* lowest n+ node in the substrate, over every NMOS drain of the comparator
let comp_min_nplus = vecmin(v(below))
set nplus_lowest = below
foreach node strobe_b side_t side_r out_t out_r sense_t sense_r set clear strobe_d reset_s pulse hold
  let low = vecmin(v(xdut.$node))
  if low lt comp_min_nplus
    let comp_min_nplus = low
    set nplus_lowest = $node
  end
end
echo "comp_min_nplus = $&comp_min_nplus"
echo "comp_min_nplus at node $nplus_lowest"

let tap_ideal = (2 * v(vref) + v(vbb)) / 3
let tap_input = v(tap) - v(xdut.ref)
linearize tap_ideal tap_input v(tap) v(below) v(vdda)
let threshold = vecmax(v(vdda)) / 2

* decisions as the controller sees them, 95 ns after each strobe rises
let strobe = 5
let first_one = 0
let first_zero = 0
let changes = 0
let previous = 0
while strobe < 204
  let decision = v(below)[strobe * 1000 + 95] gt threshold
  if strobe lt 104
    if decision ne previous
      let changes = changes + 1
    end
    if decision and first_one eq 0
      let first_one = strobe
    end
  end
  if strobe gt 104
    if (decision eq 0) and (first_zero eq 0)
      let first_zero = strobe
    end
  end
  let previous = decision
  let strobe = strobe + 1
end

* a poly resistor that ran away, or a trip outside the sweep, voids the run
let sane = vecmax(abs(tap_input)) lt 0.1
if sane and (first_one gt 0) and (first_zero gt 0)

  * trip at the unloaded tap, half a step back towards the other decision
  let comp_trip_down_mv = (tap_ideal[first_one * 1000] + 0.25m) * 1e3
  let comp_trip_up_mv = (tap_ideal[first_zero * 1000] - 0.25m) * 1e3
  let comp_trip_mv = (comp_trip_down_mv + comp_trip_up_mv) / 2
  let comp_hyst_mv = comp_trip_up_mv - comp_trip_down_mv
  let comp_dither = changes - 1

  * the same trip between the comparator's own inputs, which leaves out the
  * divider's ratio error
  let comp_offset_mv = (tap_input[first_one * 1000 - 2] + tap_input[first_zero * 1000 - 2]) / 2 * 1e3

  * kickback left between the inputs just before the deciding strobe
  let before = first_one * 1000 - 2
  let comp_kick_mv = (tap_input[before] - tap_ideal[before]) * 1e3

  * kick on the tap itself, which the replica turns into common mode
  let comp_tap_kick_mv = (vecmax(v(tap)[first_one * 1000, first_one * 1000 + 20]) - v(tap)[before]) * 1e3

  echo "comp_trip_mv = $&comp_trip_mv"
  echo "comp_trip_down_mv = $&comp_trip_down_mv"
  echo "comp_trip_up_mv = $&comp_trip_up_mv"
  echo "comp_hyst_mv = $&comp_hyst_mv"
  echo "comp_dither = $&comp_dither"
  echo "comp_offset_mv = $&comp_offset_mv"
  echo "comp_kick_mv = $&comp_kick_mv"
  echo "comp_tap_kick_mv = $&comp_tap_kick_mv"
end
.endc
.end
