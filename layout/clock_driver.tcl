# ------------------------------------------------------------------------------
#  clock_driver.tcl   plate drivers and non-overlap latch drawn
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout
cd build/layout
file delete -force clock_driver.mag
load clock_driver

# ------------------------------------------------------------------------------
#  Drawing helpers (all figures in um)
# ------------------------------------------------------------------------------
# The cell mirrors about the axis y = yc. Upper-half shapes are given as a
# distance d from the axis and drawn at yc + s*d, s = 1 for the p side and
# phase A, s = -1 for the pb side and phase B.

set yc 15.6

proc um {value} { return [format %.3fum $value] }

proc Y {s d} {
    global yc
    return [expr {$yc + $s*$d}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hrect {layer s x1 d1 x2 d2} {
    rect $layer $x1 [Y $s $d1] $x2 [Y $s $d2]
}

proc mcon {s x d} {
    set y [Y $s $d]
    rect mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}

proc via1 {s x d} {
    set y [Y $s $d]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

proc via2 {s x d} {
    set y [Y $s $d]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc via3 {s x d} {
    set y [Y $s $d]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# metal1 to metal3
proc stack {s x d} {
    via1 $s $x $d
    via2 $s $x $d
}

# Kit generator cell centred on (x, y). Lower-half cells are flipped so that
# the alternating gate contacts of multi-finger devices mirror too.
proc device {name type x s d rotate args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    select cell $name
    if {$rotate} { rotate 90 }
    if {$s < 0} { upsidedown }
    set b [box values]
    set cx [expr {([lindex $b 0]+[lindex $b 2])*0.0025}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])*0.0025}]
    move [um [expr {$x-$cx}]] [um [expr {[Y $s $d]-$cy}]]
    select clear
}

# MIM placed by the centre of its capacitor area, bottom-plate strip on the
# left (the generator draws it 1.46 um beyond the plate on the right)
proc mim {name x s d} {
    device $name cap_mim_m3_1 [expr {$x-0.73}] $s $d 0 w 2.1 l 2.1
    select cell $name
    sideways
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
#  Row geometry
# ------------------------------------------------------------------------------
# Two lanes each side of the axis. The core lane holds the plate path, with
# its PMOS on the vdda strap at the axis. The outer lane holds the latch, with
# its NMOS on the gnd strap that both lanes share and its PMOS on the rail.

proc half_n {w} { return [expr {$w/2.0+0.785}] }
proc half_p {w} { return [expr {$w/2.0+0.83}] }

proc center {lane type w} {
    if {$lane eq "core"} {
        return [expr {$type eq "n" ? 7.2-[half_n $w] : 0.3+[half_p $w]}]
    }
    return [expr {$type eq "n" ? 7.8+[half_n $w] : 13.5-[half_p $w]}]
}

# gate contact facing the other row, and the one facing the strap
proc gate_mid {lane type w} {
    set off [expr {$type eq "n" ? $w/2.0+0.275 : $w/2.0+0.32}]
    set dir [expr {($lane eq "core") == ($type eq "p") ? 1 : -1}]
    return [expr {[center $lane $type $w]+$dir*$off}]
}
proc gate_far {lane type w} {
    set c [center $lane $type $w]
    return [expr {2*$c-[gate_mid $lane $type $w]}]
}

proc ring_d {lane type} {
    if {$lane eq "core"} { return [expr {$type eq "n" ? 7.2 : 0.3}] }
    return [expr {$type eq "n" ? 7.8 : 13.5}]
}
proc strap_d {lane type} {
    if {$type eq "n"} { return 7.5 }
    return [expr {$lane eq "core" ? 0.0 : 13.7}]
}

# Single-finger MOSFET with its ring tied to its strap. The unused gate
# contact is widened to the metal1 area rule.
proc mos {name type lane s x w l} {
    device $name [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}] $x $s [center $lane $type $w] 0 \
        w $w l $l nf 1
    mcon $s $x [ring_d $lane $type]
    if {$l < 0.5} {
        set far [gate_far $lane $type $w]
        hrect metal1 $s [expr {$x-0.185}] [expr {$far-0.115}] [expr {$x+0.185}] [expr {$far+0.115}]
    }
}

# source or drain pad to its strap
proc drop {type lane s x w} {
    set c [center $lane $type $w]
    set t [strap_d $lane $type]
    via1 $s $x $c
    hrect metal2 $s [expr {$x-0.13}] $c [expr {$x+0.13}] $t
    via1 $s $x $t
}

# drain pads of a pair joined on metal2
proc drain {lane s x wn wp} {
    set dn [center $lane n $wn]
    set dp [center $lane p $wp]
    via1 $s $x $dn
    via1 $s $x $dp
    hrect metal2 $s [expr {$x-0.13}] $dn [expr {$x+0.13}] $dp
}

# gate strip between the facing contacts
proc gates {lane s x wn wp} {
    set a [gate_mid $lane n $wn]
    set b [gate_mid $lane p $wp]
    hrect metal1 $s [expr {$x-0.145}] [expr {$a-0.115}] [expr {$x+0.145}] [expr {$b+0.115}]
}

# gate input on metal2 (or metal3 with stack = 1) beside the strip
proc gate_in {s x d side {up 0}} {
    set xv [expr {$x+$side}]
    if {$up} { stack $s $xv $d } else { via1 $s $xv $d }
    hrect metal1 $s $x [expr {$d-0.18}] [expr {$xv+($side>0 ? 0.13 : -0.13)}] [expr {$d+0.18}]
}

proc wire2 {s x1 x2 d} { hrect metal2 $s $x1 [expr {$d-0.13}] $x2 [expr {$d+0.13}] }
proc riser2 {s x d1 d2} { hrect metal2 $s [expr {$x-0.13}] $d1 [expr {$x+0.13}] $d2 }
proc wire3 {s x1 x2 d} {
    hrect metal3 $s [expr {min($x1,$x2)-0.15}] [expr {$d-0.15}] [expr {max($x1,$x2)+0.15}] [expr {$d+0.15}]
}
proc riser3 {s x d1 d2} {
    hrect metal3 $s [expr {$x-0.15}] [expr {min($d1,$d2)-0.15}] [expr {$x+0.15}] [expr {max($d1,$d2)+0.15}]
}

# inverter column, sources on the left pads and drains on the right
proc inverter {prefix lane s x wn wp {l 0.15}} {
    set sd [expr {$l/2.0+0.145}]
    mos ${prefix}_n n $lane $s $x $wn $l
    mos ${prefix}_p p $lane $s $x $wp $l
    gates $lane $s $x $wn $wp
    drop n $lane $s [expr {$x-$sd}] $wn
    drop p $lane $s [expr {$x-$sd}] $wp
    drain $lane $s [expr {$x+$sd}] $wn $wp
}

# Poly resistor drawn as the generator's snake of n horizontal rows, row 0
# nearest the axis, so that it extracts as one device. The ends are the left
# head of row 0 and the right head of row n-1. A snake row is drawn 1.2 um
# shorter than a straight segment of the same span, so length is the span's
# straight length. The extracted length is n (length - 1.2) + 1.72 um.
proc resistor {name lane s x d n length} {
    device $name res_xhigh_po_0p35 $x $s $d 1 l [expr {$length-1.2}] nx $n snake 1
    select cell $name
    upsidedown
    select clear
    set body [expr {($length-0.16)/2.0}]

    # The snake's two end heads carry no contact up to metal1, so each gets
    # the one that a straight segment's head has.
    set half_l [expr {$length/2.0}]
    foreach {row side} [list 0 -1 [expr {$n-1}] 1] {
        set dc [expr {$d+($row-($n-1)/2.0)*0.83}]
        set inner [expr {$x+$side*($half_l-0.05)}]
        set outer [expr {$x+$side*($half_l+2.05)}]
        hrect metal1 $s [expr {min($inner,$outer)}] [expr {$dc-0.125}] [expr {max($inner,$outer)}] [expr {$dc+0.125}]
        set inner [expr {$x+$side*($half_l+0.005)}]
        set outer [expr {$x+$side*($half_l+1.99)}]
        hrect viali $s [expr {min($inner,$outer)}] [expr {$dc-0.095}] [expr {max($inner,$outer)}] [expr {$dc+0.095}]
    }
    set ring [ring_d $lane n]
    set half [expr {$body+2.725}]
    for {set xm [expr {$x-$half+0.6}]} {$xm < $x+$half-0.5} {set xm [expr {$xm+1.5}]} {
        mcon $s $xm $ring
    }
}

# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------

set width     65.0
set xin       4.0
set xpd_drv   6.2
set xpd_res   15.5
set xpd_rcv   24.7
set xpd_out   26.9
set xsplit    49.5
set xalign    52.1
set xpre      54.7
set xfin      58.5
set xnand1    4.0
set xnand2    6.2
set xswitch   8.4
set xd_drv    35.0
set xd_nor    37.2
set xd_res    46.9
set xd_reset  55.9
set xd_rcv    58.1
set xd_out    60.3
set xhold_a   40.0
set xhold_b   42.0

# ------------------------------------------------------------------------------
#  Rails, straps and end risers
# ------------------------------------------------------------------------------

rect metal1 0 [Y 1 13.3] $width [Y 1 14.1]
rect metal2 0 [Y 1 13.3] $width [Y 1 14.1]
rect metal1 0 [Y -1 14.6] $width [Y -1 15.6]
rect metal2 0 [Y -1 14.6] $width [Y -1 15.6]
for {set x 0.5} {$x < $width-0.3} {set x [expr {$x+1.0}]} {
    via1 -1 $x 15.1
}
hrect psubdiff -1 0.3 14.9 [expr {$width-0.3}] 15.3
hrect locali -1 0.3 14.9 [expr {$width-0.3}] 15.3
hrect psubdiffcont -1 0.5 15.015 [expr {$width-0.5}] 15.185
for {set x 0.8} {$x < $width-0.6} {set x [expr {$x+1.0}]} {
    mcon -1 $x 15.1
}

rect metal1 0.3 [Y 1 -0.445] [expr {$width-0.3}] [Y 1 0.445]
rect metal2 0.3 [Y 1 -0.3] [expr {$width-0.3}] [Y 1 0.3]
foreach s {1 -1} {
    hrect metal1 $s 0.3 7.055 [expr {$width-0.3}] 7.945
    hrect metal2 $s 0.3 7.2 [expr {$width-0.3}] 7.8
}
hrect metal1 -1 0.3 13.3 [expr {$width-0.3}] 14.1
hrect metal2 -1 0.3 13.4 [expr {$width-0.3}] 14.0

# gnd and vdda risers on metal3 at both ends
foreach {xground xsupply} [list 0.7 1.9 [expr {$width-2.4}] [expr {$width-1.1}]] {
    rect metal3 [expr {$xground-0.4}] [Y -1 15.6] [expr {$xground+0.4}] [Y 1 8.2]
    rect metal3 [expr {$xsupply-0.4}] [Y -1 14.1] [expr {$xsupply+0.4}] [Y 1 14.1]
    stack 1 $xground 7.5
    stack -1 $xground 7.5
    via2 -1 $xground 15.1
    stack 1 $xsupply 0.0
    via2 1 $xsupply 13.7
    stack -1 $xsupply 13.7
}

# ------------------------------------------------------------------------------
#  Core lane, clock input and plate delay
# ------------------------------------------------------------------------------

foreach s {1 -1} prefix {xbuf xin} {
    inverter $prefix core $s $xin 0.42 0.84
}

# clk into xin, clk_b up to xbuf and down to latch B
gate_in -1 $xin 3.4 -0.4
pin clk 3 metal2 0 [Y -1 3.53] [expr {$xin-0.27}] [Y -1 3.27]
via2 -1 [expr {$xin+0.22}] 3.4
hrect metal3 -1 [expr {$xin-0.55}] 3.15 [expr {$xin+0.47}] 3.65
riser3 1 [expr {$xin-0.4}] -10.8 3.4
hrect metal3 -1 [expr {$xin-0.55}] 10.55 [expr {$xnand1+0.47}] 11.05
gate_in 1 $xin 3.4 -0.4 1

# clk_buf to the plate delay and up to latch A
wire2 1 [expr {$xin+0.22}] [expr {$xpd_drv-0.4}] 3.4
via2 1 [expr {$xin+0.22}] 4.6
riser3 1 [expr {$xin+0.22}] 4.6 10.8

inverter xpd_drv core 1 $xpd_drv 0.42 0.84
gate_in 1 $xpd_drv 3.4 -0.4

resistor xpd_res core 1 $xpd_res 4.8 5 10
wire2 1 [expr {$xpd_drv+0.22}] 9.13 3.14
via1 1 9.0 3.14

# pd_rc to the receiver and the delay MIM
inverter xpd_rcv core 1 $xpd_rcv 0.42 0.42
via1 1 22.3 6.46
riser2 1 22.3 2.87 6.64
wire2 1 22.17 [expr {$xpd_rcv-0.27}] 4.6
gate_in 1 $xpd_rcv 4.6 -0.4

mim xpd_cap 19.0 1 3.0
hrect metal4 1 19.5 2.65 22.05 3.35
via3 1 21.8 3.0
via2 1 21.8 3.0
wire2 1 21.8 22.3 3.0
hrect metal4 1 16.35 3.0 16.75 7.75
via3 1 16.55 7.5
stack 1 16.55 7.5

inverter xpd_out core 1 $xpd_out 0.42 0.84
wire2 1 [expr {$xpd_rcv+0.22}] [expr {$xpd_out-0.4}] 3.4
gate_in 1 $xpd_out 3.4 -0.4

# plate_in along the empty lane to the split and down to the pass gate
wire2 1 [expr {$xpd_out+0.22}] [expr {$xsplit-0.4}] 4.6
via2 1 48.0 4.6
riser3 1 48.0 -4.6 4.6
via2 -1 48.0 4.6
wire2 -1 47.81 [expr {$xsplit-0.09}] 4.6

# ------------------------------------------------------------------------------
#  Core lane, complementary split
# ------------------------------------------------------------------------------

inverter xsplit core 1 $xsplit 0.42 0.84
gate_in 1 $xsplit 4.6 -0.4

# Pass gate mirrors the split inverter. Its gates reach the far straps
# through the gaps beside the column: the NMOS to vdda at the axis, the PMOS
# to the gnd strap.
mos xpass_n n core -1 $xsplit 0.42 0.15
mos xpass_p p core -1 $xsplit 0.84 0.15
drain core -1 [expr {$xsplit-0.22}] 0.42 0.84
drain core -1 [expr {$xsplit+0.22}] 0.42 0.84
set gn [gate_mid core n 0.42]
set gp [gate_mid core p 0.84]
hrect metal1 -1 [expr {$xsplit-0.145}] [expr {$gn+0.115}] [expr {$xsplit+0.145}] 4.87
hrect metal1 -1 [expr {$xsplit-1.25}] 4.87 [expr {$xsplit+0.145}] 5.13
hrect metal1 -1 [expr {$xsplit-1.25}] -0.3 [expr {$xsplit-0.95}] 5.13
hrect metal1 -1 [expr {$xsplit-0.145}] [expr {$gp-0.115}] [expr {$xsplit+0.145}] 3.13
hrect metal1 -1 [expr {$xsplit-0.145}] 2.87 [expr {$xsplit+1.25}] 3.13
hrect metal1 -1 [expr {$xsplit+0.95}] 2.87 [expr {$xsplit+1.25}] 7.2

# ------------------------------------------------------------------------------
#  Core lane, align pair, pre-drivers and plate drivers
# ------------------------------------------------------------------------------

foreach s {1 -1} side {b a} {
    inverter xalign_${side} core $s $xalign 0.42 0.42 1
    inverter [expr {$s > 0 ? "xp_pre" : "xpb_pre"}] core $s $xpre 0.84 2
    wire2 $s [expr {$xsplit+0.22}] [expr {$xpre-0.4}] 3.9
    gate_in $s $xalign 4.6 -0.4 1
    gate_in $s $xpre 3.9 -0.4
}

# p_in down to the lower align gate, pb_in up to the upper one
via2 1 50.6 3.9
riser3 1 50.6 -4.6 3.9
wire3 -1 50.6 [expr {$xalign-0.4}] 4.6
via2 -1 53.3 3.9
riser3 -1 53.3 -4.6 3.9
wire3 1 [expr {$xalign-0.4}] 53.3 4.6

# Plate drivers: PMOS 8 x 1.75 um and NMOS 4 x 0.75 um. Alternate fingers
# have their gate contact on the strap side, so both combs are joined round
# the left side of the devices.
foreach s {1 -1} prefix {xp_fin xpb_fin} {
    set cn [center core n 0.75]
    set cp [center core p 1.75]
    device ${prefix}_p pfet_01v8 $xfin $s $cp 0 w 1.75 l 0.15 nf 8
    device ${prefix}_n nfet_01v8 $xfin $s $cn 0 w 0.75 l 0.15 nf 4
    foreach dx {-2.0 -1.0 0 1.0 2.0} {
        mcon $s [expr {$xfin+$dx}] 0.3
    }
    foreach dx {-1.0 0 1.0} {
        mcon $s [expr {$xfin+$dx}] 7.2
    }

    # gate combs
    set pt [expr {$cp+0.875+0.32}]
    set pl [expr {$cp-0.875-0.32}]
    set nl [expr {$cn-0.375-0.275}]
    set nt [expr {$cn+0.375+0.275}]
    hrect metal1 $s [expr {$xfin-1.345}] [expr {$pt-0.115}] [expr {$xfin+1.825}] [expr {$pt+0.115}]
    hrect metal1 $s [expr {$xfin-2.9}]   [expr {$pl-0.115}] [expr {$xfin+1.345}] [expr {$pl+0.115}]
    hrect metal1 $s [expr {$xfin-1.3}]   [expr {$nl-0.115}] [expr {$xfin+0.385}] [expr {$nl+0.115}]
    hrect metal1 $s [expr {$xfin-2.1}]   [expr {$nt-0.115}] [expr {$xfin+0.865}] [expr {$nt+0.115}]
    hrect metal1 $s [expr {$xfin-1.3}]   [expr {$pt-0.115}] [expr {$xfin-1.0}]   [expr {$nl+0.115}]
    hrect metal1 $s [expr {$xfin-2.9}]   4.2 [expr {$xfin-1.0}] 4.5
    hrect metal1 $s [expr {$xfin-2.9}]   [expr {$pl-0.115}] [expr {$xfin-2.6}] 4.5
    hrect metal1 $s [expr {$xfin-2.1}]   4.2 [expr {$xfin-1.8}] [expr {$nt+0.115}]
    wire2 $s [expr {$xpre+0.22}] [expr {$xfin-2.75}] 4.35
    via1 $s [expr {$xfin-2.75}] 4.35

    # sources to the straps, drains to the output strap
    foreach dx {-1.92 -0.96 0 0.96 1.92} {
        via1 $s [expr {$xfin+$dx}] $cp
        riser2 $s [expr {$xfin+$dx}] 0.0 $cp
        via1 $s [expr {$xfin+$dx}] 0.0
    }
    foreach dx {-0.96 0 0.96} {
        via1 $s [expr {$xfin+$dx}] $cn
        riser2 $s [expr {$xfin+$dx}] $cn 7.5
        via1 $s [expr {$xfin+$dx}] 7.5
    }
    foreach dx {-1.44 -0.48 0.48 1.44} {
        via1 $s [expr {$xfin+$dx}] $cp
        riser2 $s [expr {$xfin+$dx}] $cp 4.9
    }
    foreach dx {-0.48 0.48} {
        via1 $s [expr {$xfin+$dx}] $cn
        riser2 $s [expr {$xfin+$dx}] 4.9 $cn
    }
    hrect metal2 $s [expr {$xfin-1.57}] 4.55 $width 5.45
}
pin p  4 metal2 [expr {$width-0.6}] [Y 1 4.55]  $width [Y 1 5.45]
pin pb 5 metal2 [expr {$width-0.6}] [Y -1 5.45] $width [Y -1 4.55]

# ------------------------------------------------------------------------------
#  Outer lane, non-overlap latch (phase A above, phase B below)
# ------------------------------------------------------------------------------

foreach s {1 -1} side {a b} other {b a} {
    set prefix xn${side}

    # NAND: series NMOS joined on metal1, parallel PMOS joined on metal1
    mos ${prefix}_n1 n outer $s $xnand1 0.84 0.15
    mos ${prefix}_n2 n outer $s $xnand2 0.84 0.15
    mos ${prefix}_p1 p outer $s $xnand1 0.84 0.15
    mos ${prefix}_p2 p outer $s $xnand2 0.84 0.15
    gates outer $s $xnand1 0.84 0.84
    gates outer $s $xnand2 0.84 0.84
    set cn [center outer n 0.84]
    set cp [center outer p 0.84]
    hrect metal1 $s [expr {$xnand1+0.105}] [expr {$cn-0.2}] [expr {$xnand2-0.105}] [expr {$cn+0.2}]
    hrect metal1 $s [expr {$xnand1+0.105}] [expr {$cp-0.2}] [expr {$xnand2-0.105}] [expr {$cp+0.2}]
    drop n outer $s [expr {$xnand2+0.22}] 0.84
    drop p outer $s [expr {$xnand1-0.22}] 0.84
    drop p outer $s [expr {$xnand2+0.22}] 0.84

    # phase node: NMOS drain up to the PMOS pair and on to the ga inverter
    via1 $s [expr {$xnand1-0.22}] $cn
    riser2 $s [expr {$xnand1-0.22}] $cn 10.2
    wire2 $s [expr {$xnand1-0.35}] [expr {$xswitch-0.4}] 10.2
    set xgap [expr {($xnand1+$xnand2)/2.0}]
    riser2 $s $xgap 10.2 $cp
    via1 $s $xgap $cp
    gate_in $s $xnand1 10.8 0.22 1
    gate_in $s $xnand2 10.8 0.22 1

    # switch phase
    inverter xg${side} outer $s $xswitch 0.42 0.84
    gate_in $s $xswitch 10.2 -0.4

    # Delay driver beside the resistor, a NOR of the switch phase and the own
    # plate, both taken from their tracks: parallel NMOS sharing their gnd
    # pad, series PMOS joined on metal1.
    mos xd${side}_drv_n n outer $s $xd_drv 0.42 0.15
    mos xd${side}_drv_p p outer $s $xd_drv 0.84 0.15
    mos xd${side}_nor_n n outer $s $xd_nor 0.42 0.15
    mos xd${side}_nor_p p outer $s $xd_nor 0.84 0.15
    gates outer $s $xd_drv 0.42 0.84
    gates outer $s $xd_nor 0.42 0.84
    set cn [center outer n 0.42]
    set cp [center outer p 0.84]
    hrect metal1 $s [expr {$xd_drv+0.105}] [expr {$cn-0.2}] [expr {$xd_nor-0.105}] [expr {$cn+0.2}]
    hrect metal1 $s [expr {$xd_drv+0.105}] [expr {$cp-0.2}] [expr {$xd_nor-0.105}] [expr {$cp+0.2}]
    set xgap [expr {($xd_drv+$xd_nor)/2.0}]
    hrect metal1 $s [expr {$xgap-0.15}] 7.5 [expr {$xgap+0.15}] $cn
    drop p outer $s [expr {$xd_drv-0.22}] 0.84
    drain outer $s [expr {$xd_nor+0.22}] 0.42 0.84
    via1 $s [expr {$xd_drv-0.22}] $cn
    riser2 $s [expr {$xd_drv-0.22}] 8.41 $cn
    riser2 $s [expr {$xd_nor+0.22}] 8.41 $cn
    gate_in $s $xd_drv 9.75 -0.4 1
    gate_in $s $xd_nor 10.5 -0.4 1

    # hold delay, the same snake as the plate delay
    resistor xd${side}_res outer $s $xd_res 10.2 5 10
    wire2 $s [expr {$xd_drv-0.35}] [expr {$xd_res-6.57}] 8.54
    via1 $s [expr {$xd_res-6.7}] 8.54

    # rc node: resistor end, reset drain, receiver gate and MIM
    mos xd${side}_reset n outer $s $xd_reset 0.42 0.15
    set gr [gate_mid outer n 0.42]
    hrect metal1 $s [expr {$xd_reset-0.145}] [expr {$gr-0.115}] [expr {$xd_reset+0.145}] 10.68
    gate_in $s $xd_reset 10.5 0.4 1
    drop n outer $s [expr {$xd_reset+0.22}] 0.42
    via1 $s 52.35 11.86
    wire2 $s 52.22 [expr {$xd_reset-0.09}] 11.86
    riser2 $s [expr {$xd_reset-0.22}] [center outer n 0.42] 11.99
    via1 $s [expr {$xd_reset-0.22}] [center outer n 0.42]

    inverter xd${side}_rcv outer $s $xd_rcv 0.42 0.42
    wire2 $s [expr {$xd_reset-0.35}] [expr {$xd_rcv-0.4}] 11.0
    gate_in $s $xd_rcv 11.0 -0.4

    mim xd${side}_cap 49.5 $s 12.6
    hrect metal4 $s 50.0 12.25 52.6 12.95
    via3 $s 52.35 12.6
    via2 $s 52.35 12.6
    riser2 $s 52.35 11.86 12.6
    hrect metal4 $s 46.85 7.25 47.25 12.6
    via3 $s 47.05 7.5
    stack $s 47.05 7.5

    inverter xd${side}_out outer $s $xd_out 0.42 0.84
    wire2 $s [expr {$xd_rcv+0.22}] [expr {$xd_out-0.4}] 10.4
    gate_in $s $xd_out 10.4 -0.4

    # own hold node out on the inner track, switch phase to the port
    via2 $s [expr {$xd_out+0.22}] 9.0
    riser3 $s [expr {$xd_out+0.22}] 8.25 9.0
    via2 $s [expr {$xswitch+0.22}] 9.75
    hrect metal2 $s [expr {$xswitch+0.08}] 9.56 [expr {$xswitch+0.36}] 10.2
    wire3 $s [expr {$xswitch+0.22}] 61.5 9.75
    via2 $s 61.5 9.75
    hrect metal2 $s 61.31 9.62 $width 9.88

    # Own plate from its output strap along the core lane on metal4, up to
    # the reset gate and, clear of the MIM, to the NOR on metal3.
    set xplate [expr {$xd_reset+0.4}]
    set xturn  45.0
    via2 $s 57.3 5.0
    via3 $s 57.3 5.0
    hrect metal4 $s [expr {$xturn-0.2}] 4.75 57.55 5.25
    foreach x [list $xturn $xplate] {
        hrect metal4 $s [expr {$x-0.2}] 4.75 [expr {$x+0.2}] 10.75
        via3 $s $x 10.5
    }
    wire3 $s [expr {$xd_nor-0.4}] $xturn 10.5

    # other hold node in on the middle track to the NAND
    set xend [expr {$s > 0 ? $xhold_b : $xhold_a}]
    wire3 $s [expr {$xnand2+0.22}] $xend 9.0
    riser3 $s [expr {$xnand2+0.22}] 9.0 10.8
}

# hold_a down on metal3, hold_b up on metal4, so the two cross once
wire3 1 $xhold_a [expr {$xd_out+0.22}] 8.25
riser3 1 $xhold_a -9.0 8.25
wire3 -1 $xhold_b [expr {$xd_out+0.22}] 8.25
via3 -1 $xhold_b 8.25
hrect metal4 1 [expr {$xhold_b-0.2}] -8.25 [expr {$xhold_b+0.2}] 9.0
via3 1 $xhold_b 9.0

pin ga 6 metal2 [expr {$width-0.6}] [Y 1 9.62]  $width [Y 1 9.88]
pin gb 7 metal2 [expr {$width-0.6}] [Y -1 9.88] $width [Y -1 9.62]

# ------------------------------------------------------------------------------
#  Wells
# ------------------------------------------------------------------------------

foreach {x1 x2 d1 d2} [list \
        2.945 7.255 0.035 4.225 \
        2.945 5.055 -4.225 0.035 \
        23.645 27.955 0.035 4.225 \
        48.445 61.34 -4.225 4.225] {
    rect nwell $x1 [Y 1 $d1] $x2 [Y 1 $d2]
}
foreach s {1 -1} {
    hrect nwell $s 2.945 10.735 9.455 13.765
    hrect nwell $s 33.945 10.735 38.255 13.765
    hrect nwell $s 57.045 10.735 61.355 13.765
}

# ------------------------------------------------------------------------------
#  Supply ports
# ------------------------------------------------------------------------------

pin vdda 1 metal2 0 [Y 1 13.3] $width [Y 1 14.1]
pin gnd  2 metal2 0 [Y -1 15.6] $width [Y -1 14.6]

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write clock_driver.gds
quit -noprompt
