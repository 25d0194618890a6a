comparator undecided: pending decision, latch hold, 2 mV decision time
* ------------------------------------------------------------------------------
*  comparator_undecided.sp   pending decision, hold and decision time
* ------------------------------------------------------------------------------

* The tap is driven through an exact copy of the comparator's replica network,
* so the kickback is common mode. vsmall is then searched to the balance point
* to a fraction of a nanovolt, where the decision takes longest. Even there a
* noiseless simulation decides before the controller samples (89 ns at
* ss_cold), so below is checked over the whole time the decision is pending.

.param vsmall=0

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------
vdda   vdda 0 {vdd}

vin    vin 0 {vsmall}

* 5 fF from a 1.2 V step pulls the tap 20 mV low for the first strobe, so
* below = 1 before the strobe under test, and the tap returns to vsmall with
* no settling.
vkick  kick 0 pwl(0 0 0.8u 0 0.801u -1.2 1.2u -1.2 1.201u 0)
ckick  kick tap 5f

* strobes at 1 us, under test at 11 us, and the next one at 12 us
vstrobe strobe_source 0 pwl(0 0
+ 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0
+ 11u 0 11.001u {vdd} 11.1u {vdd} 11.101u 0
+ 12u 0 12.001u {vdd} 12.1u {vdd} 12.101u 0)
rstrobe strobe_source strobe 50

* ------------------------------------------------------------------------------
*  Tap network and comparator
* ------------------------------------------------------------------------------
* same values as the replica in the comparator netlist
xsource_r  vin   tap    0 sky130_fd_pr__res_xhigh_po_0p35 l=680
xsource_cu tap   source sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01
xsource_rs source 0     0 sky130_fd_pr__res_high_po_0p35 l=9.1
xsource_cl tap   0      sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
csource    tap   0      2f

xdut     vdda 0 strobe 0 tap below comparator

* below drives a kit buffer from vdda, as the controller's flop input
xload    below 0 0 vdda vdda below_load sky130_fd_sc_hd__buf_1
cwire    below 0 2f

.save v(strobe) v(below) v(vdda) v(tap) v(xdut.ref) v(xdut.out_t) v(xdut.out_r) v(xdut.pulse)
.save v(xdut.strobe_b) v(xdut.side_t) v(xdut.side_r) v(xdut.sense_t) v(xdut.sense_r)
.save v(xdut.set) v(xdut.clear) v(xdut.strobe_d) v(xdut.reset_s) v(xdut.hold)
.options method=gear trtol=1 reltol=1e-5

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------
.control

* bisection on vsmall, each trial starting from a decision of 1
set low = -2e-3
set high = 2e-3
set sane = 1
let trials = 0
while trials < 28
  let middle = ($low + $high) / 2
  alterparam vsmall = $&middle
  reset
  tran 1n 11.2u 0 5n
  let threshold = vecmax(v(vdda)) / 2
  meas tran first_below find v(below) at=1.095u
  meas tran sample_below find v(below) at=11.095u
  let broken = (first_below lt threshold) or (vecmax(abs(v(tap) - v(xdut.ref))) gt 0.1)
  if broken
    set sane = 0
  end
  let decided_one = sample_below gt threshold
  if decided_one
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  let trials = trials + 1
end

* at the balance point: below while pending, and kept until the next strobe
let balance = ($low + $high) / 2
set balance = "$&balance"
alterparam vsmall = $balance
reset
tran 1n 11.999u 0 5n
let threshold = vecmax(v(vdda)) / 2
let split = abs(v(xdut.out_t) - v(xdut.out_r))
meas tran strobe_rise when v(strobe)=$&threshold rise=1 from=10.9u
meas tran decided when split=$&threshold rise=1 from=11u
meas tran cleared when v(xdut.pulse)=$&threshold fall=1 from=11u
let pending_from = cleared
let pending_to = decided
meas tran pending_high max v(below) from=$&pending_from to=$&pending_to
meas tran reset_below find v(below) at=11.105u
meas tran hold_high max v(below) from=11.105u to=11.999u
meas tran hold_low min v(below) from=11.105u to=11.999u
let comp_undecided_below = pending_high gt threshold
let comp_undecided_ns = (decided - strobe_rise) * 1e9
let comp_hold = ((reset_below lt threshold) and (hold_high lt threshold)) or ((reset_below gt threshold) and (hold_low gt threshold))
let comp_balance_uv = $balance * 1e6
set undecided_below = "$&comp_undecided_below"
set undecided_ns = "$&comp_undecided_ns"
set hold = "$&comp_hold"
set balance_uv = "$&comp_balance_uv"

* lowest n+ node in the substrate, over every NMOS drain of the comparator
let nplus_min = vecmin(v(below))
set nplus_lowest = below
foreach node strobe_b side_t side_r out_t out_r sense_t sense_r set clear strobe_d reset_s pulse hold
  let low = vecmin(v(xdut.$node))
  if low lt nplus_min
    let nplus_min = low
    set nplus_lowest = $node
  end
end
set nplus_min = "$&nplus_min"

* 2 mV below the balance point
let decide_input = $balance - 2e-3
alterparam vsmall = $&decide_input
reset
tran 1n 11.2u 0 5n
let threshold = vecmax(v(vdda)) / 2
meas tran strobe_rise when v(strobe)=$&threshold rise=1 from=10.9u
meas tran below_rise when v(below)=$&threshold rise=1 from=11u
let comp_decide_ns = (below_rise - strobe_rise) * 1e9

let comp_min_nplus = $nplus_min
if vecmin(v(below)) lt comp_min_nplus
  let comp_min_nplus = vecmin(v(below))
  set nplus_lowest = below
end
foreach node strobe_b side_t side_r out_t out_r sense_t sense_r set clear strobe_d reset_s pulse hold
  let low = vecmin(v(xdut.$node))
  if low lt comp_min_nplus
    let comp_min_nplus = low
    set nplus_lowest = $node
  end
end

if $sane
  echo "comp_undecided_below = $undecided_below"
  echo "comp_undecided_ns = $undecided_ns"
  echo "comp_hold = $hold"
  echo "comp_balance_uv = $balance_uv"
  echo "comp_decide_ns = $&comp_decide_ns"
  echo "comp_min_nplus = $&comp_min_nplus"
  echo "comp_min_nplus at node $nplus_lowest"
end
.endc
.end
