# ------------------------------------------------------------------------------
#  pump_stage1.tcl   first pump stage, flying and reservoir MIMs
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout
cd build/layout
file delete -force pump_stage1.mag
load pump_stage1

# ------------------------------------------------------------------------------
#  Drawing helpers (all figures in um)
# ------------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mcon {x y} {
    rect mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}

proc via1 {x y} {
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

proc via2 {x y} {
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc via3 {x y} {
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
}

# Kit generator cell centred on (x, y). Every MOSFET keeps both gate
# contacts, so its origin is the centre of its bounding box.
proc device {name type x y args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0]+[lindex $b 2])*0.0025}]
    set cy [expr {([lindex $b 1]+[lindex $b 3])*0.0025}]
    move [um [expr {$x-$cx}]] [um [expr {$y-$cy}]]
    select clear
}

# MIM placed by the centre of its capacitor area. The generator puts the
# bottom-plate contact strip 1.46 um beyond the plate on the right, and
# flip = 1 moves it to the left.
proc mim {name size x y flip} {
    set shift [expr {$flip ? -0.73 : 0.73}]
    device $name cap_mim_m3_1 [expr {$x+$shift}] $y w $size l $size
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# Tap ring of 0.17 um diffusion under li, centre line (x1, y1)-(x2, y2)
proc tapring {kind x1 y1 x2 y2} {
    set diff ${kind}subdiff
    set cont ${kind}subdiffcont
    set h 0.085
    foreach {a b c d} [list \
            [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y1+$h}] \
            [expr {$x1-$h}] [expr {$y2-$h}] [expr {$x2+$h}] [expr {$y2+$h}] \
            [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y2+$h}] \
            [expr {$x2-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect $cont [expr {$x1+0.4}] [expr {$y1-$h}] [expr {$x2-0.4}] [expr {$y1+$h}]
    rect $cont [expr {$x1+0.4}] [expr {$y2-$h}] [expr {$x2-0.4}] [expr {$y2+$h}]
    rect $cont [expr {$x1-$h}] [expr {$y1+0.4}] [expr {$x1+$h}] [expr {$y2-0.4}]
    rect $cont [expr {$x2-$h}] [expr {$y1+0.4}] [expr {$x2+$h}] [expr {$y2-0.4}]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
#  Floor plan
# ------------------------------------------------------------------------------
# The halves a (upper) and b (lower) mirror about y0. Each cross-coupled pair
# is drawn point-symmetric about its own centre on y0, so the a and b wires
# have the same length without crossing.

set y0                20.0
set width             74.0
set height            40.0
set xcap              11.26
set ycap              9.55
set xinput            22.6
set dyinput           2.6
set xselect           31.15
set xtransfer         33.25
set dywell            1.6
set xvneg             37.2
set xreservoir_left   46.075
set xreservoir_right  65.145
set yreservoir        9.625

# ------------------------------------------------------------------------------
#  Rails and substrate tap
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 1.0
rect metal2 0 0 $width 1.0
rect metal1 0 [expr {$height-1.0}] $width $height
rect metal2 0 [expr {$height-1.0}] $width $height
for {set x 0.5} {$x < $width-0.3} {set x [expr {$x+1.0}]} {
    via1 $x 0.5
    via1 $x [expr {$height-0.5}]
}
rect psubdiff 0.3 0.3 [expr {$width-0.3}] 0.7
rect locali 0.3 0.3 [expr {$width-0.3}] 0.7
rect psubdiffcont 0.5 0.415 [expr {$width-0.5}] 0.585
for {set x 0.8} {$x < $width-0.6} {set x [expr {$x+1.0}]} {
    mcon $x 0.5
}

# ------------------------------------------------------------------------------
#  Flying capacitors
# ------------------------------------------------------------------------------

mim xcap_a 17.2 $xcap [expr {$y0+$ycap}] 1
mim xcap_b 17.2 $xcap [expr {$y0-$ycap}] 1

# plate drive from the left edge
foreach {name index sign} {p 3 1 pb 4 -1} {
    set y [expr {$y0+$sign*$ycap}]
    rect metal3 0.3 [expr {$y-0.4}] 1.3 [expr {$y+0.4}]
    via2 0.6 $y
    pin $name $index metal2 0 [expr {$y-0.19}] 0.79 [expr {$y+0.19}]
}

# top plates down to metal2, clear of the bottom plates by 1.2 um
set xstack 21.6
foreach sign {1 -1} {
    set y [expr {$y0+$sign*1.9}]
    rect metal4 19.0 [expr {$y-0.35}] [expr {$xstack+0.25}] [expr {$y+0.35}]
    via3 $xstack $y
    via2 $xstack $y
}

# ------------------------------------------------------------------------------
#  Input pair, n-well at gnd
# ------------------------------------------------------------------------------

device xinput_a pfet_01v8 $xinput [expr {$y0+$dyinput}] w 2 l 0.15 nf 1
device xinput_b pfet_01v8 $xinput [expr {$y0-$dyinput}] w 2 l 0.15 nf 1
rect nwell [expr {$xinput-1.055}] [expr {$y0-$dyinput-2.095}] [expr {$xinput+1.055}] [expr {$y0+$dyinput+2.095}]

# rings joined across the axis
rect locali [expr {$xinput-0.875}] [expr {$y0-0.8}] [expr {$xinput-0.705}] [expr {$y0+0.8}]
rect locali [expr {$xinput+0.705}] [expr {$y0-0.8}] [expr {$xinput+0.875}] [expr {$y0+0.8}]

# sources to their rings, rings to the gnd strap
set ya [expr {$y0+$dyinput}]
set yb [expr {$y0-$dyinput}]
rect metal1 [expr {$xinput-0.905}] [expr {$ya-0.145}] [expr {$xinput-0.105}] [expr {$ya+0.145}]
mcon [expr {$xinput-0.79}] $ya
rect metal1 [expr {$xinput+0.105}] [expr {$yb-0.145}] [expr {$xinput+0.905}] [expr {$yb+0.145}]
mcon [expr {$xinput+0.79}] $yb
set xgnd [expr {$xinput-1.45}]
rect metal1 [expr {$xgnd-0.3}] 0.5 [expr {$xgnd+0.3}] [expr {$y0+3.9+0.145}]
foreach y [list [expr {$y0+3.9}] [expr {$y0-3.9}]] {
    mcon [expr {$xinput-0.79}] $y
    rect metal1 $xgnd [expr {$y-0.145}] [expr {$xinput-0.79}] [expr {$y+0.145}]
}

# drains: a from the right pad of xinput_a, b from the left pad of xinput_b
via1 [expr {$xinput+0.22}] $ya
rect metal2 [expr {$xinput+0.09}] [expr {$y0-0.68}] [expr {$xinput+0.35}] $ya
via1 [expr {$xinput+0.22}] [expr {$y0-0.5}]
via1 [expr {$xinput-0.22}] $yb
rect metal2 [expr {$xinput-0.35}] $yb [expr {$xinput-0.09}] [expr {$y0+0.68}]
via1 [expr {$xinput-0.22}] [expr {$y0+0.5}]

# flying capacitors to the drains
rect metal2 [expr {$xstack-0.19}] [expr {$y0+1.9-0.19}] [expr {$xinput+0.35}] [expr {$y0+1.9+0.19}]
rect metal2 [expr {$xstack-0.19}] [expr {$y0-1.9-0.19}] [expr {$xinput-0.09}] [expr {$y0-1.9+0.19}]

# gates to the buses, unused contacts grown to the metal1 area rule
rect metal1 [expr {$xinput-0.145}] [expr {$ya+1.205}] [expr {$xinput+0.145}] [expr {$ya+1.535}]
rect metal1 [expr {$xinput-0.145}] [expr {$yb-1.535}] [expr {$xinput+0.145}] [expr {$yb-1.205}]
rect metal1 [expr {$xinput-0.145}] [expr {$y0+0.37}] [expr {$xinput+0.145}] [expr {$ya-1.32}]
rect metal1 [expr {$xinput-0.145}] [expr {$yb+1.32}] [expr {$xinput+0.145}] [expr {$y0-0.37}]

# ------------------------------------------------------------------------------
#  Transfer and body-select pairs in PW1
# ------------------------------------------------------------------------------

set ya [expr {$y0+$dywell}]
set yb [expr {$y0-$dywell}]
device xselect_a   nfet_01v8 $xselect $ya w 0.42 l 0.15 nf 1
device xtransfer_a nfet_01v8 $xtransfer $ya w 0.7  l 0.15 nf 1
device xselect_b   nfet_01v8 $xselect $yb w 0.42 l 0.15 nf 1
device xtransfer_b nfet_01v8 $xtransfer $yb w 0.7  l 0.15 nf 1

# deep n-well on vdda with its n-well ring and taps
set dnw_x1 28.3
set dnw_x2 36.095
set dnw_y1 [expr {$y0-4.79}]
set dnw_y2 [expr {$y0+4.79}]
rect dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
rect nwell [expr {$dnw_x1-0.45}] [expr {$dnw_y1-0.45}] [expr {$dnw_x2+0.45}] [expr {$dnw_y1+1.1}]
rect nwell [expr {$dnw_x1-0.45}] [expr {$dnw_y2-1.1}] [expr {$dnw_x2+0.45}] [expr {$dnw_y2+0.45}]
rect nwell [expr {$dnw_x1-0.45}] [expr {$dnw_y1-0.45}] [expr {$dnw_x1+1.1}] [expr {$dnw_y2+0.45}]
rect nwell [expr {$dnw_x2-1.1}] [expr {$dnw_y1-0.45}] [expr {$dnw_x2+0.45}] [expr {$dnw_y2+0.45}]
tapring n [expr {$dnw_x1+0.325}] [expr {$dnw_y1+0.325}] [expr {$dnw_x2-0.325}] [expr {$dnw_y2-0.325}]
set xvdd [expr {($dnw_x1+$dnw_x2)/2.0}]
foreach dx {-1.0 0 1.0} {
    mcon [expr {$xvdd+$dx}] [expr {$dnw_y2-0.325}]
}
rect metal1 [expr {$xvdd-1.2}] [expr {$dnw_y2-0.47}] [expr {$xvdd+1.2}] $height

# PW1 marker, ring and taps
rect pwell [expr {$dnw_x1+1.1}] [expr {$dnw_y1+1.1}] [expr {$dnw_x2-1.1}] [expr {$dnw_y2-1.1}]
set pw1_x1 29.885
set pw1_x2 34.51
tapring p $pw1_x1 [expr {$y0-3.205}] $pw1_x2 [expr {$y0+3.205}]
foreach x [list $xselect $xtransfer] {
    set half [expr {$x == $xselect ? 0.995 : 1.135}]
    rect locali [expr {$x-0.3}] [expr {$ya+$half}] [expr {$x+0.3}] [expr {$y0+3.205}]
    rect locali [expr {$x-0.3}] [expr {$y0-3.205}] [expr {$x+0.3}] [expr {$yb-$half}]
}
foreach y [list $ya $yb] {
    rect locali $pw1_x1 [expr {$y-0.3}] [expr {$xselect-0.79}] [expr {$y+0.3}]
    rect locali [expr {$xselect+0.79}] [expr {$y-0.3}] [expr {$xtransfer-0.79}] [expr {$y+0.3}]
    rect locali [expr {$xtransfer+0.79}] [expr {$y-0.3}] $pw1_x2 [expr {$y+0.3}]
}

# body-select sources to PW1
rect metal1 [expr {$xselect-0.905}] [expr {$ya-0.145}] [expr {$xselect-0.105}] [expr {$ya+0.145}]
mcon [expr {$xselect-0.79}] $ya
rect metal1 [expr {$xselect+0.105}] [expr {$yb-0.145}] [expr {$xselect+0.905}] [expr {$yb+0.145}]
mcon [expr {$xselect+0.79}] $yb

# drains: a from the right pads of the upper pair, b from the left pads below
foreach x [list $xselect $xtransfer] {
    via1 [expr {$x+0.22}] $ya
    rect metal2 [expr {$x+0.09}] [expr {$y0-0.68}] [expr {$x+0.35}] $ya
    via1 [expr {$x+0.22}] [expr {$y0-0.5}]
    via1 [expr {$x-0.22}] $yb
    rect metal2 [expr {$x-0.35}] $yb [expr {$x-0.09}] [expr {$y0+0.68}]
    via1 [expr {$x-0.22}] [expr {$y0+0.5}]
}

# gates to the buses, unused contacts grown to the metal1 area rule
foreach x [list $xselect $xtransfer] w {0.42 0.7} {
    set pad [expr {$w/2.0+0.275}]
    rect metal1 [expr {$x-0.145}] [expr {$ya+$pad-0.115}] [expr {$x+0.145}] [expr {$ya+$pad+0.215}]
    rect metal1 [expr {$x-0.145}] [expr {$yb-$pad-0.215}] [expr {$x+0.145}] [expr {$yb-$pad+0.115}]
    rect metal1 [expr {$x-0.145}] [expr {$y0+0.37}] [expr {$x+0.145}] [expr {$ya-$pad}]
    rect metal1 [expr {$x-0.145}] [expr {$yb+$pad}] [expr {$x+0.145}] [expr {$y0-0.37}]
}

# cross-coupling buses: b above the axis, a below
rect metal1 [expr {$xinput-0.35}]  [expr {$y0+0.37}] [expr {$xtransfer+0.145}] [expr {$y0+0.63}]
rect metal1 [expr {$xinput-0.145}] [expr {$y0-0.63}] [expr {$xtransfer+0.35}]  [expr {$y0-0.37}]

# transfer sources to VNEG1, one leg above and one below
via1 [expr {$xtransfer-0.22}] $ya
rect metal2 [expr {$xtransfer-0.35}] $ya [expr {$xtransfer-0.09}] [expr {$y0+3.9}]
rect metal2 [expr {$xtransfer-0.35}] [expr {$y0+3.7}] [expr {$xvneg+0.2}] [expr {$y0+4.1}]
via1 [expr {$xtransfer+0.22}] $yb
rect metal2 [expr {$xtransfer+0.09}] [expr {$y0-3.9}] [expr {$xtransfer+0.35}] $yb
rect metal2 [expr {$xtransfer+0.09}] [expr {$y0-4.1}] [expr {$xvneg+0.2}] [expr {$y0-3.7}]
rect metal2 [expr {$xvneg-0.2}] [expr {$y0-4.1}] [expr {$xvneg+0.2}] [expr {$y0+4.1}]
via2 $xvneg $y0

# ------------------------------------------------------------------------------
#  VNEG1 reservoir, four equal units
# ------------------------------------------------------------------------------
# Left units keep the bottom-plate strip on the right and right units on the
# left, so the gnd strips meet in the middle and every top plate is open to
# the row gap, where the VNEG1 bar runs on metal3.

mim xreservoir_1 15.75 $xreservoir_left [expr {$y0+$yreservoir}] 0
mim xreservoir_2 15.75 $xreservoir_right [expr {$y0+$yreservoir}] 1
mim xreservoir_3 15.75 $xreservoir_left [expr {$y0-$yreservoir}] 0
mim xreservoir_4 15.75 $xreservoir_right [expr {$y0-$yreservoir}] 1

# gnd strips joined in the middle and across the row gap
set xmid [expr {($xreservoir_left+$xreservoir_right)/2.0}]
foreach sign {1 -1} {
    set yc [expr {$y0+$sign*$yreservoir}]
    rect metal3 [expr {$xmid-1.0}] [expr {$yc-8.075}] [expr {$xmid+1.0}] [expr {$yc+8.075}]
    rect metal4 [expr {$xmid-0.5}] [expr {$yc-8.015}] [expr {$xmid+0.5}] [expr {$yc+8.015}]
}
rect metal4 [expr {$xmid-0.5}] [expr {$y0-2.0}] [expr {$xmid+0.5}] [expr {$y0+2.0}]

# bottom plates of the lower row to the gnd rail
set ylow [expr {$y0-$yreservoir-8.075}]
rect metal3 [expr {$xreservoir_left-8.075}] 0.2 [expr {$xreservoir_right+8.075}] [expr {$ylow+0.5}]
for {set x [expr {$xreservoir_left-7.8}]} {$x < $xreservoir_right+7.9} {set x [expr {$x+1.0}]} {
    via2 $x 0.5
}

# top plates bridged across the row gap and tied to the VNEG1 bar
foreach x [list $xreservoir_left $xreservoir_right] {
    rect metal4 [expr {$x-1.5}] [expr {$y0-2.0}] [expr {$x+1.5}] [expr {$y0+2.0}]
    foreach dx {-1.0 -0.5 0 0.5 1.0} {
        via3 [expr {$x+$dx}] $y0
    }
}
rect metal3 [expr {$xvneg-0.2}] [expr {$y0-0.3}] $width [expr {$y0+0.3}]
via2 [expr {$width-0.4}] $y0
pin vneg1 5 metal2 [expr {$width-0.6}] [expr {$y0-0.19}] $width [expr {$y0+0.19}]

# ------------------------------------------------------------------------------
#  Supply ports
# ------------------------------------------------------------------------------

pin vdda 1 metal2 0 [expr {$height-1.0}] $width $height
pin gnd  2 metal2 0 0 $width 1.0

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write pump_stage1.gds
quit -noprompt
