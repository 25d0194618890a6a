# ------------------------------------------------------------------------------
#  pump_core.tcl   clock driver and both stages, wired
# ------------------------------------------------------------------------------

drc off
snap internal
cd build/layout
file delete -force pump_core.mag
load pump_core

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via2 {x y} {
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# Horizontal met2 at height y and vertical met3 at column x, each width w
proc run2 {y x1 x2 w} { rect metal2 [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }
proc run3 {x y1 y2 w} { rect metal3 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }

proc pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c metal2
    port make
}

# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------
# The three cells stand on one gnd rail. The plate and switch phases leave the
# driver's right edge into the first gap; p and pb reach stage 1 there and run
# under the row to stage 2, ga and gb run over it, and all four drop to stage
# 2's left edge in the second gap, where VNEG1 crosses from stage 1.

set stage1_x  76.0
set stage2_x 158.0
set width    228.0

getcell clock_driver 0 child 0 0 parent 0 0
getcell pump_stage1  0 child 0 0 parent [u $stage1_x] 0
getcell pump_stage2  0 child 0 0 parent [u $stage2_x] 0

# ------------------------------------------------------------------------------
#  Supplies
# ------------------------------------------------------------------------------

# gnd rail through both gaps
rect metal2 65.0 0 $stage1_x 1.0
rect metal2 [expr {$stage1_x + 74.0}] 0 $stage2_x 1.0

# vdda strap above the row, tied down to each cell's rail
rect metal2 0 41.8 $width 42.8
rect metal2 1.0 29.7 3.0 41.8
rect metal2 61.0 29.7 63.0 41.8
rect metal2 [expr {$stage1_x + 2.0}] 40.0 [expr {$stage1_x + 4.0}] 41.8
rect metal2 [expr {$stage1_x + 70.0}] 40.0 [expr {$stage1_x + 72.0}] 41.8
rect metal2 [expr {$stage2_x + 2.0}] 41.3 [expr {$stage2_x + 4.0}] 41.8
rect metal2 [expr {$stage2_x + 66.0}] 41.3 [expr {$stage2_x + 68.0}] 41.8

# ------------------------------------------------------------------------------
#  Plate phases
# ------------------------------------------------------------------------------
# p and pb carry about 1 pF of plates each, so they run 1 um wide. They take
# the same path length to stage 2.

set p_drop   70.0
set pb_drop  72.0
set p_rise  152.0
set pb_rise 153.6

run2 20.6 65.0 $p_drop 0.9
via2 $p_drop 20.6
run3 $p_drop -3.0 29.55 1.0
via2 $p_drop 29.55
run2 29.55 $p_drop [expr {$stage1_x + 0.5}] 0.38
via2 $p_drop -3.0
run2 -3.0 $p_drop $p_rise 1.0
via2 $p_rise -3.0
run3 $p_rise -3.0 2.1 1.0
via2 $p_rise 2.1
run2 2.1 $p_rise [expr {$stage2_x + 0.3}] 0.4

run2 10.45 65.0 [expr {$stage1_x + 0.5}] 0.38
rect metal2 65.0 10.15 66.0 11.05
via2 $pb_drop 10.45
run3 $pb_drop -5.0 10.45 1.0
via2 $pb_drop -5.0
run2 -5.0 $pb_drop $pb_rise 1.0
via2 $pb_rise -5.0
run3 $pb_rise -5.0 1.4 1.0
via2 $pb_rise 1.4
run2 1.4 $pb_rise [expr {$stage2_x + 0.3}] 0.4

# ------------------------------------------------------------------------------
#  Switch phases
# ------------------------------------------------------------------------------

set ga_drop  67.0
set gb_drop  68.5
set ga_fall 155.2
set gb_fall 156.6

run2 25.35 65.0 $ga_drop 0.26
via2 $ga_drop 25.35
run3 $ga_drop 25.35 45.0 0.4
via2 $ga_drop 45.0
run2 45.0 $ga_drop $ga_fall 0.4
via2 $ga_fall 45.0
run3 $ga_fall 33.2 45.0 0.4
via2 $ga_fall 33.2
run2 33.2 $ga_fall [expr {$stage2_x + 0.3}] 0.3

run2 5.85 65.0 $gb_drop 0.26
via2 $gb_drop 5.85
run3 $gb_drop 5.85 46.5 0.4
via2 $gb_drop 46.5
run2 46.5 $gb_drop $gb_fall 0.4
via2 $gb_fall 46.5
run3 $gb_fall 39.75 46.5 0.4
via2 $gb_fall 39.75
run2 39.75 $gb_fall [expr {$stage2_x + 0.3}] 0.2

# ------------------------------------------------------------------------------
#  VNEG1
# ------------------------------------------------------------------------------

set vneg1_jog 151.0
run2 20.0 [expr {$stage1_x + 73.5}] [expr {$vneg1_jog + 0.3}] 0.38
rect metal2 [expr {$vneg1_jog - 0.3}] 17.4 [expr {$vneg1_jog + 0.3}] 20.0
run2 17.4 [expr {$vneg1_jog - 0.3}] [expr {$stage2_x + 0.3}] 0.3

# ------------------------------------------------------------------------------
#  Ports (in the order of the .subckt line)
# ------------------------------------------------------------------------------

pin vdda     0 41.8 $width 42.8
pin gnd      65.0 0 $stage1_x 1.0
pin pump_clk -1.0 12.07 0.5 12.33
pin vneg1    [expr {$vneg1_jog - 0.3}] 18.0 [expr {$vneg1_jog + 0.3}] 19.0
pin vbb      [expr {$width - 0.3}] 17.85 [expr {$width + 1.0}] 18.15

select top cell
writeall force
gds write pump_core
quit -noprompt
