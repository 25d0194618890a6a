controller demo: burst_ctrl co-simulated alone for 30 us
* ------------------------------------------------------------------------------
*  controller_demo.sp   strobes, bursts and vbb_ok from a below pattern
* ------------------------------------------------------------------------------

.include controller.spice

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------

vlogic vlogic 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 50

vgood good_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rgood good_source ref_good 50
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 50

* Samples fall at 1.35 us + k us. below is 1 for samples 4, 11, 14, 17 and 19
* and changes half a microsecond before each sample it belongs to.
vbelow below_source 0 pwl(0 0
+ 4.8u 0 4.801u {vdd} 5.8u {vdd} 5.801u 0
+ 11.8u 0 11.801u {vdd} 12.8u {vdd} 12.801u 0
+ 14.8u 0 14.801u {vdd} 15.8u {vdd} 15.801u 0
+ 17.8u 0 17.801u {vdd} 18.8u {vdd} 18.801u 0
+ 19.8u 0 19.801u {vdd} 20.8u {vdd} 20.801u 0)
rbelow below_source below 1k

* ------------------------------------------------------------------------------
*  Controller and loads
* ------------------------------------------------------------------------------

xcontrol vlogic 0 clk rst_n ref_good below pump_clk strobe coarse vbb_ok controller

* clock driver input and comparator clock, wire estimates included
cpump   pump_clk 0 20f
cstrobe strobe   0 30f
ccoarse coarse   0 30f
cok     vbb_ok   0 5f

.save v(vlogic) v(pump_clk) v(strobe) v(vbb_ok)

* ------------------------------------------------------------------------------
*  Figures
* ------------------------------------------------------------------------------

.control
tran 1n 30u
let threshold = vecmax(v(vlogic)) / 2
let last = length(time) - 1
let stamp = time[1,last]
let pump_up = (v(pump_clk)[1,last] gt threshold) * (v(pump_clk)[0,last-1] le threshold)
let strobe_up = (v(strobe)[1,last] gt threshold) * (v(strobe)[0,last-1] le threshold)
let steps = length(stamp)

* strobes and free-running pulses before the first below
let window = (stamp gt 1u) * (stamp lt 30u)
let ctrl_strobes = mean(strobe_up * window) * steps
let window = (stamp gt 1u) * (stamp lt 5.4u)
let ctrl_free_pulses = mean(pump_up * window) * steps

* pulses after the samples that read 1
let window = (stamp gt 5.4u) * (stamp lt 6.4u) + (stamp gt 12.4u) * (stamp lt 13.4u)
let window = window + (stamp gt 15.4u) * (stamp lt 16.4u) + (stamp gt 18.4u) * (stamp lt 19.4u)
let window = window + (stamp gt 20.4u) * (stamp lt 21.4u)
let ctrl_stop_pulses = mean(pump_up * window) * steps
let ctrl_stop_high = vecmax(v(pump_clk) * ((time gt 5.5u) * (time lt 6.3u)))

* first five bursts after a sample that read 1
let window = (stamp gt 6.4u) * (stamp lt 7.4u)
let ctrl_burst1 = mean(pump_up * window) * steps
let window = (stamp gt 7.4u) * (stamp lt 8.4u)
let ctrl_burst2 = mean(pump_up * window) * steps
let window = (stamp gt 8.4u) * (stamp lt 9.4u)
let ctrl_burst3 = mean(pump_up * window) * steps
let window = (stamp gt 9.4u) * (stamp lt 10.4u)
let ctrl_burst4 = mean(pump_up * window) * steps
let window = (stamp gt 10.4u) * (stamp lt 11.4u)
let ctrl_burst5 = mean(pump_up * window) * steps

echo "ctrl_strobes = $&ctrl_strobes"
echo "ctrl_free_pulses = $&ctrl_free_pulses"
echo "ctrl_stop_pulses = $&ctrl_stop_pulses"
echo "ctrl_stop_high = $&ctrl_stop_high"
echo "ctrl_burst1 = $&ctrl_burst1"
echo "ctrl_burst2 = $&ctrl_burst2"
echo "ctrl_burst3 = $&ctrl_burst3"
echo "ctrl_burst4 = $&ctrl_burst4"
echo "ctrl_burst5 = $&ctrl_burst5"

* strobe width and vbb_ok edges
meas tran strobe_width trig v(strobe) val=$&threshold rise=3 targ v(strobe) val=$&threshold fall=3
meas tran ok_rise when v(vbb_ok)=$&threshold rise=1
meas tran ok_fall when v(vbb_ok)=$&threshold fall=1
let ctrl_strobe_ns = strobe_width * 1e9
let ctrl_ok_rise_us = ok_rise * 1e6
let ctrl_ok_fall_us = ok_fall * 1e6
echo "ctrl_strobe_ns = $&ctrl_strobe_ns"
echo "ctrl_ok_rise_us = $&ctrl_ok_rise_us"
echo "ctrl_ok_fall_us = $&ctrl_ok_fall_us"
.endc

.end
