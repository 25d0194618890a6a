# ------------------------------------------------------------------------------
#  pump_stage2.tcl   stage-2 pump layout with its level shifters
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout
cd build/layout

# start from empty cells, as load would otherwise add to the last run's
file delete -force level_shifter.mag pump_stage2.mag

# ------------------------------------------------------------------------------
#  Drawing helpers (coordinates in um)
# ------------------------------------------------------------------------------

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# straps with square ends
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# contacts with their landing pads; an mcon's li pad runs along its bar (v or h)
proc mcon {x y {along v}} {
    if {$along eq "v"} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    square metal1 $x $y 0.29
    square viali $x $y 0.17
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

# met3 pads carry the 0.24 um2 minimum area on their own
proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.44
    square via3 $x $y 0.32
}

# met4 down to met1 at one point
proc stack {x y} {
    via3 $x $y
    via2 $x $y
    via1 $x $y
}

# ------------------------------------------------------------------------------
#  Device placement
# ------------------------------------------------------------------------------
# Each device is generated at the origin, then placed by the centre of its
# channel. Pin offsets follow the generators' own drawing. Leaving out a row
# of gate contacts (botc 0 on NMOS, topc 0 on PMOS) shortens the guard ring
# on that side and moves the channel off the cell centre, by 0.155 um on NMOS
# and 0.18 um on PMOS. A thick NMOS of two fingers has its drain in the middle
# (pin d), its sources outside (s1, s2) and both gate pads on top (g1, g2).

array set generator {
    nthick sky130_fd_pr__nfet_g5v0d10v5
    pthick sky130_fd_pr__pfet_g5v0d10v5
    nthin  sky130_fd_pr__nfet_01v8
    pthin  sky130_fd_pr__pfet_01v8
}

proc place {name cellname x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$cellname $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [u $x] [u $y] [u $x] [u $y]
    getcell $def $orient child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

proc mos {name kind w l x y orient args} {
    global generator device
    set options [dict create topc 1 botc 1 nf 1 {*}$args]
    set shift 0.0
    if {![dict get $options botc]} { set shift 0.155 }
    if {![dict get $options topc]} { set shift -0.18 }
    place $name $generator($kind) $x [expr {$y + $shift}] $orient w $w l $l {*}$options
    set device($name) [list $kind $w $x $y $orient [dict get $options topc] [dict get $options botc] [dict get $options nf]]
}

# pin centre: sl, sr (strips), gt, gb (gate pads), rl, rr, rt, rb (ring bars);
# on two fingers also s1, d, s2 and g1, g2
proc pin {name which} {
    global device
    lassign $device($name) kind w x y orient topc botc nf
    set half [expr {$w / 2.0}]
    switch $kind {
        nthick { set sd 0.395; set gate [expr {$half + 0.275}]; set ringx 1.065; set ringy [expr {$half + 0.965}] }
        pthick { set sd 0.395; set gate [expr {$half + 0.32}];  set ringx 1.065; set ringy [expr {$half + 1.015}] }
        nthin  { set sd 0.22;  set gate [expr {$half + 0.275}]; set ringx 0.79;  set ringy [expr {$half + 0.785}] }
        pthin  { set sd 0.22;  set gate [expr {$half + 0.32}];  set ringx 0.79;  set ringy [expr {$half + 0.835}] }
    }
    if {$nf == 2} { set ringx 1.46 }
    set top $ringy
    set bottom $ringy
    if {!$botc} { set bottom [expr {$ringy - 0.31}] }
    if {!$topc} { set top [expr {$ringy - 0.36}] }
    set sign [expr {$orient eq "h" ? -1 : 1}]
    switch $which {
        sl { return [list [expr {$x - $sign * $sd}] $y] }
        sr { return [list [expr {$x + $sign * $sd}] $y] }
        s1 { return [list [expr {$x - $sign * 0.79}] $y] }
        d  { return [list $x $y] }
        s2 { return [list [expr {$x + $sign * 0.79}] $y] }
        g1 { return [list [expr {$x - $sign * 0.395}] [expr {$y + $gate}]] }
        g2 { return [list [expr {$x + $sign * 0.395}] [expr {$y + $gate}]] }
        gt { return [list $x [expr {$y + $gate}]] }
        gb { return [list $x [expr {$y - $gate}]] }
        rl { return [list [expr {$x - $sign * $ringx}] $y] }
        rr { return [list [expr {$x + $sign * $ringx}] $y] }
        rt { return [list $x [expr {$y + $top}]] }
        rb { return [list $x [expr {$y - $bottom}]] }
    }
}

proc px {name which} { return [lindex [pin $name $which] 0] }
proc py {name which} { return [lindex [pin $name $which] 1] }

# source or drain strip tied to the device's own ring
proc tie {name strip ring} {
    set x1 [px $name $strip]
    set x2 [px $name $ring]
    set y [py $name $strip]
    hwire metal1 $y $x1 $x2 0.23
    mcon $x2 $y
}

# tap strip with its contact row and li; the inset keeps the contacts of a
# side strip clear of the rows it meets
proc tapstrip {diff contact x1 y1 x2 y2 {inset 0.17}} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + $inset - 0.08}] [expr {$y - 0.165}] [expr {$x2 - $inset + 0.08}] [expr {$y + 0.165}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
        rect locali [expr {$x - 0.165}] [expr {$y1 + $inset - 0.08}] [expr {$x + 0.165}] [expr {$y2 - $inset + 0.08}]
    }
}

# horizontal tap strip contacted only in short pieces centred on the given x
proc tapdots {diff contact x1 y1 x2 y2 centres} {
    rect $diff $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach x $centres {
        rect $contact [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
        rect locali [expr {$x - 0.38}] [expr {$y - 0.165}] [expr {$x + 0.38}] [expr {$y + 0.165}]
    }
}

# A MIM cell sits on the centre of its bottom plate. The top plate lies 0.73
# um towards the far side from the plate's contact bar (left for orient 0).
proc mim {name x y orient w {l ""}} {
    if {$l eq ""} { set l $w }
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y $orient w $w l $l
}

# ------------------------------------------------------------------------------
#  Floorplan (um)
# ------------------------------------------------------------------------------
# The switches and the pw2 devices of both shifters sit in two rows at the
# middle of one deep n-well, so that the switch gates, the clear pair and the
# kick nodes stay a few um long. Each shifter's buffers keep to its outer
# corner, and its couplers lie between them and the well. The level_shifter
# cell is drawn in the frame of shifter a. Shifter b is the same cell
# mirrored about the axis.

set width   70.0
set height  41.3
set axis    35.0
set lower   23.22
set upper   27.0
set nrow    31.58
set prow    36.745

# deep n-well box and the rows of its rings
set wellx   21.14
set welltop 31.3

# switch gate tracks between the rows
set track_a 24.85
set track_b 25.45

# ------------------------------------------------------------------------------
#  Level shifter
# ------------------------------------------------------------------------------

load level_shifter

# input buffers (buffer3 drawn as two NMOS and three PMOS); the 3 um NMOS
# sits half a um low to clear the n-well
mos xbuffer1_n  nthin 0.5  0.15 2.0  $nrow 0 botc 0
mos xbuffer2_n  nthin 3    0.15 4.6  [expr {$nrow - 0.5}] 0 botc 0
mos xbuffer3_n1 nthin 2    0.15 7.2  $nrow 0 botc 0
mos xbuffer3_n2 nthin 2    0.15 9.8  $nrow 0 botc 0
mos xbuffer1_p  pthin 1.5  0.15 2.0  $prow 0 topc 0
mos xbuffer2_p  pthin 3    0.15 4.6  $prow 0 topc 0
mos xbuffer3_p1 pthin 4    0.15 7.2  $prow 0 topc 0
mos xbuffer3_p2 pthin 4    0.15 9.8  $prow 0 topc 0
mos xbuffer3_p3 pthin 4    0.15 12.4 $prow 0 topc 0
mos xpullup     pthin 1.68 0.15 15.0 $prow 0 topc 0
# the buffers' n-well starts 0.15 um above the NMOS rings' P+ taps, which
# need 0.13 um to any n-well (diff/tap.11)
rect nwell 0.945 33.6 16.2 39.84

# pw2 devices in the upper row, the cascode in the ring n-well above them.
# The kick restore shares a ring side with the clear restore, and each clear
# restore shares its inner side with the other shifter's on the axis, 2.16 um
# apart so that their tip implants keep 0.7 um. The kick restore has no ring
# contacts on its shared side, nor the clear restore on the axis, because two
# contact rows 0.03 um apart would merge.
mos xcascode_rest nthick 0.42 0.5 25.4  $upper 0 botc 0
mos xpulldown     nthick 2    0.5 28.55 $upper 0 botc 0 nf 2
mos xkick_rest    nthick 1.26 0.5 31.76 $upper 0 botc 0 grc 0
mos xclear_rest   nthick 0.42 0.5 33.92 $upper 0 botc 0 grc 0
mos xcascode      pthick 1.26 0.5 28.155 32.65 0 topc 0

# couplers
mim xkick_cap     14.23 23.6 h 10
mim xcascode_kick 23.2  33.0  h 2
mim xcascode_hold 23.2  36.6  h 2
mim xclear_cap    31.78 34.75 0 3.5 6

# sources to rings
foreach name {xbuffer1_n xbuffer2_n xbuffer3_n1 xbuffer3_n2 xbuffer1_p xbuffer2_p xbuffer3_p1 xbuffer3_p2 xbuffer3_p3 xpullup} {
    tie $name sl rl
}
tie xpulldown s1 rl
tie xpulldown s2 rr
tie xclear_rest sl rl
hwire metal1 $upper [px xkick_rest sr] [px xclear_rest rl] 0.23

# gnd: strap from the rail, buffer rings
vwire metal1 0.25 0.5 29.3 0.3
via1 0.25 0.5
hwire metal1 29.3 0.25 9.3 0.2
foreach name {xbuffer1_n xbuffer2_n xbuffer3_n1 xbuffer3_n2} {
    set x [expr {[px $name rb] - 0.5}]
    vwire metal1 $x 29.3 [py $name rb] 0.2
    mcon $x [py $name rb] h
}

# vdda: buffer rings up to the rail
foreach name {xbuffer1_p xbuffer2_p xbuffer3_p1 xbuffer3_p2 xbuffer3_p3 xpullup} {
    set x [expr {[px $name rt] - 0.5}]
    vwire metal1 $x [py $name rt] 40.8 0.2
    mcon $x [py $name rt] h
    via1 $x 40.8
}

# inverter gates and drains
foreach {nmos pmos} {xbuffer1_n xbuffer1_p xbuffer2_n xbuffer2_p xbuffer3_n1 xbuffer3_p1 xbuffer3_n2 xbuffer3_p2} {
    vwire metal1 [px $nmos gt] [py $nmos gt] [py $pmos gb] 0.2
    set x [px $nmos sr]
    via1 $x $nrow
    via1 $x $prow
    vwire metal2 $x $nrow $prow 0.2
}

# in
rect metal2 0 33.05 1.5 33.35
via1 1.35 33.2
hwire metal1 33.2 1.35 2.0 0.2

# input_bar, clear_drive to the buffer3 gates
hwire metal2 33.45 [px xbuffer1_n sr] 4.15 0.2
via1 4.15 33.45
hwire metal1 33.45 4.15 4.6 0.2
hwire metal2 33.6 [px xbuffer2_n sr] 6.75 0.2
via1 6.75 33.6
hwire metal1 33.6 6.75 12.4 0.2
vwire metal1 12.4 33.6 [py xbuffer3_p3 gb] 0.2

# kick_drive: both buffer3 drains, the pull-up gate, the couplers and the
# cascode restore gate
via1 [px xbuffer3_p3 sr] $prow
vwire metal2 [px xbuffer3_p3 sr] 34.0 $prow 0.2
hwire metal2 34.0 [px xbuffer3_n1 sr] 14.55 0.2
via1 14.55 34.0
hwire metal1 34.0 14.55 15.0 0.2
vwire metal1 15.0 34.0 [py xpullup gb] 0.2
vwire metal2 [px xbuffer3_n2 sr] 29.8 $nrow 0.2
hwire metal2 29.8 9.3 [px xcascode_rest gt] 0.2
vwire metal2 9.3 28.3 29.8 0.2
via2 9.3 28.3
vwire metal2 22.4 29.8 33.0 0.2
via2 22.4 33.0
via1 [px xcascode_rest gt] 29.8
vwire metal1 [px xcascode_rest gt] [py xcascode_rest gt] 29.8 0.2

# clear_drive to the clear coupler, on met3 above the buffers
vwire metal2 [px xbuffer2_n sr] $prow 39.3 0.2
via2 [px xbuffer2_n sr] 39.3
hwire metal3 39.3 [px xbuffer2_n sr] 33.6 0.3
via2 33.6 39.3
vwire metal2 33.6 33.0 39.3 0.2
via2 33.6 33.0

# pullup_mid to the cascode source
via1 [px xpullup sr] $prow
vwire metal2 [px xpullup sr] 35.0 $prow 0.2
hwire metal2 35.0 [px xpullup sr] [px xcascode sl] 0.2
vwire metal2 [px xcascode sl] [py xcascode sl] 35.0 0.2
via1 [px xcascode sl] [py xcascode sl]

# out: pulldown drain up to the cascode drain
via1 [px xpulldown d] $upper
via1 [px xcascode sr] [py xcascode sr]
vwire metal2 [px xpulldown d] $track_b [py xcascode sr] 0.2

# cascode ring to the deep n-well ring tap
rect locali 26.0 [expr {[py xcascode rb] - 0.085}] [expr {[px xcascode rb] - 0.9}] [expr {[py xcascode rb] + 0.085}]

# cascode_gate: cascode gate, restore drain, both couplers
set gatey [py xcascode gb]
hwire metal1 $gatey 26.0 [px xcascode gb] 0.2
vwire metal1 26.0 $upper $gatey 0.3
hwire metal1 $upper [px xcascode_rest sr] 26.0 0.2
vwire metal1 26.6 $gatey 33.0 0.2
stack 26.6 33.0
vwire metal4 26.6 33.0 36.6 0.44
hwire metal4 33.0 24.9 26.6 0.44
hwire metal4 36.6 24.9 26.6 0.44

# cascode_hold to gnd along the top of the couplers
via2 22.4 36.6
via1 22.4 36.6
hwire metal1 36.6 22.4 34.75 0.2

# cascode restore source to gnd, joined below the row by a met3 strap
via1 [px xcascode_rest sl] $upper
vwire metal2 [px xcascode_rest sl] 26.2 $upper 0.2
via2 [px xcascode_rest sl] 26.2

# kick: both pulldown gates, the restore drain and the coupler
set kicky [py xpulldown g1]
hwire metal1 $kicky [px xpulldown g1] 29.7 0.2
stack 29.7 $kicky
vwire metal2 29.7 27.1 $kicky 0.2
hwire metal2 27.1 29.7 [px xkick_rest sl] 0.2
via1 [px xkick_rest sl] 27.1
hwire metal4 $kicky 19.0 29.7 0.44

# clear: coupler, kick restore gate and clear restore drain (inner strip);
# the parent brings the other shifter's clear to the clear restore gate
set cleary 29.4
vwire metal1 [px xkick_rest gt] [py xkick_rest gt] $cleary 0.2
via1 [px xkick_rest gt] $cleary
hwire metal2 $cleary 31.4 34.45 0.32
hwire metal1 $upper [px xclear_rest sr] 34.45 0.23
vwire metal1 34.45 $upper $cleary 0.2
via1 34.45 $cleary
stack 31.4 30.0
vwire metal2 31.4 $cleary 30.0 0.3
vwire metal4 31.4 30.0 32.2 0.44


# ------------------------------------------------------------------------------
#  Stage 2
# ------------------------------------------------------------------------------

load pump_stage2

proc mirror {x} { global width; return [expr {$width - $x}] }

box 0 0 0 0
getcell level_shifter 0 child 0 0 parent 0 0
identify xshift_a
select clear
getcell level_shifter h child 0 0 parent [u $width] 0
identify xshift_b
select clear

# ------------------------------------------------------------------------------
#  Deep n-well, its ring at vdda and the pw2 ring
# ------------------------------------------------------------------------------

set right [mirror $wellx]
rect dnwell $wellx 19.3 $right $welltop
rect nwell [expr {$wellx - 0.4}] 18.9 [expr {$right + 0.4}] 20.33
rect nwell [expr {$wellx - 0.4}] [expr {$welltop - 1.03}] [expr {$right + 0.4}] [expr {$welltop + 0.4}]
rect nwell [expr {$wellx - 0.4}] 18.9 [expr {$wellx + 1.03}] [expr {$welltop + 0.4}]
rect nwell [expr {$right - 1.03}] 18.9 [expr {$right + 0.4}] [expr {$welltop + 0.4}]

# contact centres in pairs about the axis
proc dots {offsets} {
    global axis
    set centres {}
    foreach offset $offsets {
        lappend centres [expr {$axis - $offset}] [expr {$axis + $offset}]
    }
    return $centres
}

# ring taps (sides before top and bottom, which would cut their contacts)
set tapx [expr {$wellx - 0.07}]
tapstrip mvnsubdiff mvnsubdiffcont $tapx 19.37 [expr {$tapx + 0.47}] [expr {$welltop - 0.07}] 0.8
tapstrip mvnsubdiff mvnsubdiffcont [mirror [expr {$tapx + 0.47}]] 19.37 [mirror $tapx] [expr {$welltop - 0.07}] 0.8
tapstrip mvnsubdiff mvnsubdiffcont $tapx 19.37 [mirror $tapx] 19.87
tapdots  mvnsubdiff mvnsubdiffcont $tapx [expr {$welltop - 0.57}] [mirror $tapx] [expr {$welltop - 0.07}] [dots {1.0 3.5 9.0 11.5}]

# pw2 ring
set pwx [expr {$wellx + 1.36}]
set pwtop [expr {$welltop - 1.36}]
tapstrip mvpsubdiff mvpsubdiffcont $pwx 20.65 [expr {$pwx + 0.41}] $pwtop 0.8
tapstrip mvpsubdiff mvpsubdiffcont [mirror [expr {$pwx + 0.41}]] 20.65 [mirror $pwx] $pwtop 0.8
tapstrip mvpsubdiff mvpsubdiffcont $pwx 20.65 [mirror $pwx] 21.06
tapstrip mvpsubdiff mvpsubdiffcont $pwx [expr {$pwtop - 0.41}] [mirror $pwx] $pwtop

# ------------------------------------------------------------------------------
#  Switches
# ------------------------------------------------------------------------------
# From the axis outwards: transfer, input, well input, well output. The well
# outputs take their gates from below, where the crossing well nodes run.

mos xtransfer_c nthick 0.42 0.5 33.5 $lower 0 botc 0
mos xinput_c    nthick 0.42 0.5 30.5 $lower 0 botc 0
mos xwell_in_a  nthick 0.42 0.5 27.5 $lower 0 botc 0
mos xwell_out_a nthick 0.42 0.5 24.5 $lower 0 topc 0
mos xtransfer_d nthick 0.42 0.5 [mirror 33.5] $lower h botc 0
mos xinput_d    nthick 0.42 0.5 [mirror 30.5] $lower h botc 0
mos xwell_in_b  nthick 0.42 0.5 [mirror 27.5] $lower h botc 0
mos xwell_out_b nthick 0.42 0.5 [mirror 24.5] $lower h topc 0

# ------------------------------------------------------------------------------
#  Capacitors
# ------------------------------------------------------------------------------

mim xcap_c      20.6 8.85 0 12.1
mim xcap_d      [mirror 20.6] 8.85 h 12.1
mim xwell_cap_a 7.2 7.05 0 8.5
mim xwell_cap_b [mirror 7.2] 7.05 h 8.5
mim xreservoir  $axis 8.17 90 12

# ------------------------------------------------------------------------------
#  Rails and straps
# ------------------------------------------------------------------------------

rect metal2 0 0 $width 1.0
rect metal2 0 40.3 $width $height

# gnd on the axis: reservoir, cascode restore sources, cascode hold couplers
vwire metal3 $axis 0.3 1.3 0.45
via2 $axis 0.3
vwire metal1 $axis 0.75 36.6 0.2
via1 $axis 0.75
via1 $axis 26.2
via2 $axis 26.2
hwire metal3 26.2 [px xcascode_rest sl] [mirror [px xcascode_rest sl]] 0.3
hwire metal1 36.6 34.75 [mirror 34.75] 0.2

# vdda to the ring sides
foreach x [list [expr {$tapx + 0.235}] [mirror [expr {$tapx + 0.235}]]] {
    vwire metal1 $x [expr {$welltop - 1.1}] 40.8 0.2
    mcon $x [expr {$welltop - 1.1}]
    via1 $x 40.8
}

# ------------------------------------------------------------------------------
#  Wiring of each half
# ------------------------------------------------------------------------------

# li links from every pw2 device ring to the pw2 ring, down from the lower
# row and up from the upper row
foreach name {xwell_out_a xwell_in_a xinput_c xtransfer_c xtransfer_d xinput_d xwell_in_b xwell_out_b} {
    set x [px $name rb]
    rect locali [expr {$x - 0.2}] 20.855 [expr {$x + 0.2}] [py $name rb]
}
foreach name {xcascode_rest xpulldown xkick_rest xclear_rest} {
    set x [px $name rt]
    foreach xx [list $x [mirror $x]] {
        rect locali [expr {$xx - 0.2}] [py $name rt] [expr {$xx + 0.2}] [expr {$pwtop - 0.205}]
    }
}

proc side {half x} { return [expr {$half eq "a" ? $x : [mirror $x]}] }

proc half {half out in input transfer} {
    global lower

    # well node, vneg1 pair and flying node meet between their devices
    hwire metal1 $lower [px $out sr] [px $in sl] 0.23
    hwire metal1 $lower [px $in sr] [px $input sl] 0.23
    hwire metal1 $lower [px $input sr] [px $transfer sl] 0.23
    tie $out sl rl

    # vneg1 and vbb down to the tracks
    set vneg [side $half 29.0]
    vwire metal1 $vneg 17.4 $lower 0.2
    via1 $vneg 17.4
    vwire metal1 [px $transfer sr] 18.0 $lower 0.2
    via1 [px $transfer sr] 18.0

    # well node: capacitor, track, up to the pair and across to the far
    # well output gate
    set well  [side $half 9.0]
    set node  [side $half 26.0]
    set far   [side $half 45.5]
    set cross [expr {$half eq "a" ? 19.2 : 20.8}]
    vwire metal4 $well 10.9 16.7 0.5
    stack $well 16.7
    vwire metal1 $well 16.7 18.6 0.2
    via1 $well 18.6
    hwire metal2 18.6 $well $node 0.2
    via1 $node 18.6
    vwire metal1 $node 18.6 $lower 0.2
    via1 $node $cross
    via2 $node $cross
    hwire metal3 $cross $node $far 0.3
    via2 $far $cross
    via1 $far $cross
    vwire metal1 $far $cross [py [expr {$half eq "a" ? "xwell_out_b" : "xwell_out_a"}] gb] 0.2

    # flying node to its capacitor
    set drop  [side $half 32.0]
    set plate [side $half 25.3]
    vwire metal4 $plate 14.5 16.7 0.5
    stack $plate 16.7
    hwire metal1 16.7 $plate $drop 0.2
    vwire metal1 $drop 16.7 $lower 0.2
}

half a xwell_out_a xwell_in_a xinput_c xtransfer_c
half b xwell_out_b xwell_in_b xinput_d xtransfer_d

# pw2 ring to the reservoir
foreach x [list [expr {$axis - 1.7}] [expr {$axis + 1.7}]] {
    vwire metal4 $x 14.5 16.7 0.5
    stack $x 16.7
    vwire metal1 $x 16.7 20.855 0.2
    mcon $x 20.855 h
}

# p and pb rise under the bottom plates, as a plate with a tab would break the
# 1.34 um clearance of its own capm edge
foreach x {11.2 26.4} {
    vwire metal2 $x 2.1 3.0 0.3
    via2 $x 3.0
    vwire metal2 [mirror $x] 1.4 3.0 0.3
    via2 [mirror $x] 3.0
}

# ------------------------------------------------------------------------------
#  Tracks
# ------------------------------------------------------------------------------

rect metal2 0 1.9 26.6 2.3
rect metal2 0 1.2 [mirror 11.0] 1.6
rect metal2 0 17.25 [expr {[mirror 29.0] + 0.2}] 17.55
rect metal2 [expr {[px xtransfer_c sr] - 0.2}] 17.85 $width 18.15

# switch gates: ga_hv on the lower track, gb_hv on the upper
# Every fF on a switch gate costs about 38 nA into pw2 at ff_hot, so the
# tracks are short and narrow.
foreach {name track} [list xwell_in_a $track_a xinput_c $track_a xtransfer_d $track_a \
                          xtransfer_c $track_b xinput_d $track_b xwell_in_b $track_b] {
    set x [px $name gt]
    vwire metal1 $x [py $name gt] $track 0.2
    via1 $x $track
}
hwire metal2 $track_a [px xwell_in_a gt] [px xtransfer_d gt] 0.2
hwire metal2 $track_b [px xtransfer_c gt] [px xwell_in_b gt] 0.2
vwire metal2 [px xpulldown d] $track_a $track_b 0.2

# clear_a to the clear restore gate of shifter b, clear_b to that of a, in
# two rows of met3
set inner [px xclear_rest gt]
via1 34.45 28.8
via2 34.45 28.8
hwire metal3 28.8 34.45 [mirror $inner] 0.3
via2 [mirror $inner] 28.8
via1 [mirror $inner] 28.8
vwire metal1 [mirror $inner] [py xclear_rest gt] 28.8 0.2
vwire metal1 [mirror 34.45] $cleary 30.1 0.2
via1 [mirror 34.45] 30.1
via2 [mirror 34.45] 30.1
hwire metal3 30.1 $inner [mirror 34.45] 0.3
via2 $inner 30.1
via1 $inner 30.1
vwire metal1 $inner [py xclear_rest gt] 30.1 0.2

# gb along the top to shifter b
rect metal2 0 39.65 [mirror 0.1] 39.85
via1 [mirror 0.2] 39.75
vwire metal1 [mirror 0.2] 33.2 39.75 0.2
via1 [mirror 0.2] 33.2

# ------------------------------------------------------------------------------
#  Ports (in the order of the .subckt line)
# ------------------------------------------------------------------------------

proc pinlabel {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c metal2
    port make
}

pinlabel vdda  0 40.3 $width $height
pinlabel gnd   0 0 $width 1.0
pinlabel p     0 1.9 0.4 2.3
pinlabel pb    0 1.2 0.4 1.6
pinlabel ga    0 33.05 0.4 33.35
pinlabel gb    0 39.65 0.4 39.85
pinlabel vneg1 0 17.25 0.4 17.55
pinlabel vbb   [expr {$width - 0.4}] 17.85 $width 18.15

writeall force
gds write pump_stage2
load level_shifter
gds write level_shifter
quit -noprompt
