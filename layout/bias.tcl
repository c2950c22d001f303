# ------------------------------------------------------------------------------
# bias.tcl  bias cell layout: mirrors, VB, input resistors, MIM
# ------------------------------------------------------------------------------

# Start from an empty cell, because load reads a bias.mag left by an earlier run.
file delete -force bias.mag
drc off
load bias

# Magic runs from build/layout, so the shared procedures are found beside
# this script rather than in the working folder.
source [file join [file dirname [info script]] common.tcl]

# metal1 grown around a via1 on a 0.23 um stripe
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via via1 $x $y
}

# via2 with a metal2 landing and a metal3 cover
proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y 0.4
}

# straight wires, ends extended by half the width
proc hwire {layer y x1 x2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# tap row under a metal1 rail
proc tap {diffusion contact x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 + 0.1}] [expr {$y1 + 0.15}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}]
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.35}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.35}]
}

# ------------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------------

set width  126.0
set height 75.0
set rail   1.4
set vdd_y  [expr {$height - $rail}]

# vertical metal3 lines
array set line {vdc 9.7  en 13.4  enb 16.0  ibias 19.5  nbias 31.0  vb 42.0  pbias 43.3}

# top-plate via stacks left of the MIM block, one per capacitor
set stack_x 45.6
array set stack {vdc 14.0  vb 27.9  dcmid 49.8  nbias 62.0}

# ------------------------------------------------------------------------------
# rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width $rail
rect metal1 0 $vdd_y $width $height
tap psubdiff psubdiffcont 10.5 0 44.0 $rail
rect nwell 12.7 64.8 39.5 $height
tap nsubdiff nsubdiffcont 13.2 $vdd_y 39.0 $height

# ------------------------------------------------------------------------------
# resistors: dummy, R_in, VDC1, VDC2, dummy at 0.83 um pitch
# ------------------------------------------------------------------------------
# Stripe k centre is res_x + (k - 2) * 0.83. Contacts span 2.2 to 4.3 um
# (bottom) and 48.7 to 50.8 um (top).

set res_x 6.2
place rbank res_high_po_0p35 $res_x 26.5 l 44.5 nx 5 guard 0
foreach k {0 1 2 3 4} {
    set stripe($k) [expr {$res_x + ($k - 2) * 0.83}]
}

# dummies on vss: columns to the rail at both sides
rect metal1 0.3 0 0.9 50.8
rect metal1 0.3 50.3 [expr {$stripe(0) + 0.125}] 50.8
vwire metal1 $stripe(0) 1.2 2.4 0.25
rect metal1 8.4 0 8.8 50.8
rect metal1 [expr {$stripe(4) - 0.125}] 50.3 8.8 50.8
vwire metal1 $stripe(4) 1.2 2.4 0.25

# in: R_in and VDC1 bottoms, to the pad at the left edge
rect metal1 [expr {$stripe(1) - 0.125}] 2.2 [expr {$stripe(2) + 0.125}] 2.6
via1 $stripe(1) 3.5
hwire metal2 3.5 3.5 $stripe(1)
vwire metal2 3.5 0.5 3.5

# vb: R_in top, down through the bank to its pad
# The wire runs between the VDC1 and VDC2 stripes, 0.155 um from their vias.
vwire metal1 $stripe(1) 50.8 51.8 0.25
via1 $stripe(1) 51.8
set vb_x 6.615
hwire metal2 51.8 $stripe(1) $vb_x
vwire metal2 $vb_x 0.5 51.8 0.2

# dcmid: VDC1 and VDC2 tops
rect metal1 [expr {$stripe(2) - 0.125}] 50.4 [expr {$stripe(3) + 0.125}] 50.8
via1 $stripe(3) $stack(dcmid)
hwire metal2 $stack(dcmid) $stripe(3) $stack_x

# vdc: VDC2 bottom, to its pad and up to CDC2
via1 $stripe(3) 3.2
rect metal2 [expr {$stripe(3) - 0.16}] 2.9 [expr {$line(vdc) + 0.3}] 3.5
vwire metal2 $line(vdc) 0.5 3.2
via2 $line(vdc) 3.2
vwire metal3 $line(vdc) 3.2 $stack(vdc) 0.6
via2 $line(vdc) $stack(vdc)
hwire metal2 $stack(vdc) $line(vdc) $stack_x

# ------------------------------------------------------------------------------
# gate-line filter RNB: ibias at the top, nbias at the bottom
# ------------------------------------------------------------------------------

place rnb res_high_po_0p35 25.0 31.0 l 18 guard 0
via1 25.0 20.0
hwire metal2 20.0 25.0 $line(nbias)
via2 $line(nbias) 20.0
via1 25.0 42.0
hwire metal2 42.0 $line(ibias) 25.0
via2 $line(ibias) 42.0

# ------------------------------------------------------------------------------
# VB diode MVB, sources on the rail, drain to its gate
# ------------------------------------------------------------------------------
# Two fingers of 3 um (6 um in all), diffusion from 5.5 to 8.5 um.

set mvb_x 11.8
device mvb nfet_01v8 $mvb_x 7.0 w 3 l 0.5 nf 2 guard 0 topc 1 botc 0
foreach k {0 2} {
    vwire metal1 [column $mvb_x 2 0.5 $k] 1.2 5.7 0.23
}
rect metal1 [expr {$mvb_x - 0.625}] 8.66 [expr {$mvb_x + 0.625}] 9.1
vwire metal1 $mvb_x 8.4 8.8 0.23
via1 $mvb_x 8.88
hwire metal2 8.88 $vb_x $mvb_x
hwire metal2 $stack(vb) $vb_x $stack_x

# ------------------------------------------------------------------------------
# off switch MOFFN and inverter pull-down MINVN
# ------------------------------------------------------------------------------
# Diffusion centres at 6 um. MOFFN's gate rises on metal1, because the ibias
# track crosses the device on metal2.

device minvn nfet_01v8 14.5 6.0 w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
device moffn nfet_01v8 17.5 6.0 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
vwire metal1 14.28 1.2 6.0 0.23
vwire metal1 17.28 1.2 6.0 0.23

# en on the MINVN gate
rect metal1 13.24 6.41 14.645 6.86
via1 13.4 6.63
vwire metal2 13.4 6.63 7.25 0.6
via2 13.4 7.25

# enb: MINVN drain and MOFFN gate
via1 14.72 6.0
vwire metal2 14.72 6.0 10.6
vwire metal1 17.5 6.8 10.6 0.23
via1 17.5 10.6
hwire metal2 10.6 14.72 17.5 0.6
via2 $line(enb) 10.6

# ibias on the MOFFN drain
via1 17.72 6.0
vwire metal2 17.72 6.0 7.0

# Left and right stripes of the single finger at x in a mirror row, and which
# of them is the source. Sources face outwards from the row's middle.
proc stripes {x l index} {
    set left [column $x 1 $l 0]
    set right [column $x 1 $l 1]
    if {$index < 3} {
        return [list $left $right $left $right]
    }
    return [list $left $right $right $left]
}

# ------------------------------------------------------------------------------
# NMOS mirror: dummy A B B A dummy, A = MREF, B = MPREF
# ------------------------------------------------------------------------------
# Diffusion from 5 to 9 um. A gates are contacted above (ibias), B gates
# below (nbias). Sources face outwards, so the row reads the same from
# either end.

array set track {vss 5.7  ibias 7.0  pbias 8.3}

foreach role {D A B B A D} i {0 1 2 3 4 5} {
    set x [expr {21.0 + 4.0 * $i}]
    lassign [stripes $x 3 $i] left right source drain
    switch $role {
        D {
            device mirror_dummy$i nfet_01v8 $x 7.0 w 4 l 3 nf 1 guard 0 topc 0 botc 1
            rect metal1 [expr {$x - 1.76}] 1.2 [expr {$x + 1.76}] 5.0
            via1 $left $track(vss)
            via1 $right $track(vss)
        }
        A {
            device mref_$i nfet_01v8 $x 7.0 w 4 l 3 nf 1 guard 0 topc 1 botc 0
            via1 $source $track(vss)
            via1 $drain $track(ibias)
            vwire metal1 $drain 8.9 9.3 0.23
        }
        B {
            device mpref_$i nfet_01v8 $x 7.0 w 4 l 3 nf 1 guard 0 topc 0 botc 1
            via1 $source $track(vss)
            via1 $drain $track(pbias)
        }
    }
}

# gate straps
rect metal1 23.52 9.16 38.48 9.6
rect metal1 27.52 4.4 34.48 4.84

# source, drain and gate tracks
hwire metal2 $track(vss) 19.355 42.645 0.5
hwire metal2 $track(ibias) 17.72 35.355 0.5
via2 $line(ibias) $track(ibias)
hwire metal2 $track(pbias) 30.645 $line(pbias) 0.5
via2 $line(pbias) $track(pbias)
vwire metal2 $line(pbias) 0.5 $track(pbias)

# nbias: B gates to the pad below and the line above
via1 $line(nbias) 4.62
vwire metal2 $line(nbias) 0.5 4.62 0.6
via2 $line(nbias) 3.5

# ------------------------------------------------------------------------------
# PMOS mirror: dummy A B B A dummy, A = MPDIODE, B = MVBSRC
# ------------------------------------------------------------------------------
# Diffusion from 66.5 to 70.5 um. Every gate is contacted below on one pbias
# strap, so the sources rise to the rail on metal1.

foreach role {D A B B A D} i {0 1 2 3 4 5} {
    set x [expr {22.0 + 3.0 * $i}]
    lassign [stripes $x 2 $i] left right source drain
    switch $role {
        D {
            device pmirror_dummy$i pfet_01v8 $x 68.5 w 4 l 2 nf 1 guard 0 topc 0 botc 1
            rect metal1 [expr {$x - 1.26}] 66.065 [expr {$x + 1.26}] 66.6
            vwire metal1 $left 66.3 73.8 0.23
            vwire metal1 $right 66.3 73.8 0.23
        }
        A {
            device mpdiode_$i pfet_01v8 $x 68.5 w 4 l 2 nf 1 guard 0 topc 0 botc 1
            vwire metal1 $source 70.3 73.8 0.23
            vwire metal1 $drain 66.0 66.7 0.23
        }
        B {
            device mvbsrc_$i pfet_01v8 $x 68.5 w 4 l 2 nf 1 guard 0 topc 0 botc 1
            vwire metal1 $source 70.3 73.8 0.23
            via1 $drain 68.5
        }
    }
}

# pbias strap, and the vb track out to its line
rect metal1 24.02 65.85 34.98 66.295
hwire metal2 68.5 29.145 $line(vb) 0.5
via2 $line(vb) 68.5
vwire metal3 $line(vb) $stack(vb) 68.5 0.6
via2 $line(vb) $stack(vb)

# ------------------------------------------------------------------------------
# inverter pull-up MINVP and off switch MOFFP
# ------------------------------------------------------------------------------
# Diffusion from 69 to 70 um, gates contacted below on one en strap.

device minvp pfet_01v8 15.0 69.5 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
device moffp pfet_01v8 17.0 69.5 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
vwire metal1 14.78 69.5 73.8 0.23
vwire metal1 16.78 69.5 73.8 0.23
rect metal1 13.24 68.35 17.145 68.795

# en
via1 13.4 68.57
vwire metal2 13.4 67.85 68.57 0.6
via2 13.4 67.85

# enb on the MINVP drain
via1 15.22 69.5
vwire metal2 15.22 69.5 71.0
hwire metal2 71.0 15.22 $line(enb) 0.6
via2 $line(enb) 71.0

# pbias: MOFFP drain, the strap and the line
via1 17.22 69.5
vwire metal2 17.22 66.05 69.5
via1 24.4 66.07
hwire metal2 66.05 17.22 24.4 0.5
via1 34.6 66.07
hwire metal2 66.05 34.6 $line(pbias) 0.5
via2 $line(pbias) 66.05

# ------------------------------------------------------------------------------
# metal3 lines
# ------------------------------------------------------------------------------

vwire metal3 $line(en) 6.63 74.45 0.6
vwire metal3 $line(enb) 10.6 71.0 0.6
vwire metal3 $line(ibias) 7.0 74.45 0.6
vwire metal3 $line(nbias) 3.5 $stack(nbias) 0.6
vwire metal3 $line(pbias) $track(pbias) 66.05 0.6
via2 $line(nbias) $stack(nbias)
hwire metal2 $stack(nbias) $line(nbias) $stack_x

# top pads
via2 $line(en) 74.45
via2 $line(ibias) 74.45

# ------------------------------------------------------------------------------
# MIM block on one vss bottom plate
# ------------------------------------------------------------------------------
# Left column CDC2, CDC1, CNB; right two columns the four CVB units. The
# generator ties each bottom plate to a metal4 strip 1.16 to 1.64 um right of
# the MIM, so columns stand 2.2 um apart, and the vb channel between the rows
# runs on metal4 between the top plates and the strips' ends. Stacks keep
# 1.34 um of metal3 clearance from every MIM edge (capm.11).

set mim_x   47.4
set cvb     24.9
set gap     2.2
set cvb_x   [expr {$mim_x + 22.6 + $gap}]
set channel $stack(vb)

# one unit with its MIM's lower left corner at x y
proc capacitor {name size x y} {
    place $name cap_mim_m3_1 [expr {$x + $size / 2.0 + 0.73}] [expr {$y + $size / 2.0}] w $size l $size
}

capacitor cdc2 22.6 $mim_x 4.3
capacitor cdc1 22.6 $mim_x 28.9
capacitor cnb  20.0 $mim_x 52.9
foreach {name column row} {cvb1 0 0  cvb2 1 0  cvb3 0 1  cvb4 1 1} {
    set x [expr {$cvb_x + $column * ($cvb + $gap)}]
    set y [expr {$row ? $channel + 1.0 : $channel - 1.0 - $cvb}]
    capacitor $name $cvb $x $y
    set middle [expr {$x + $cvb / 2.0}]
    if {$row} {
        rect metal4 [expr {$middle - 1.0}] $channel [expr {$middle + 1.0}] [expr {$y + 0.5}]
    } else {
        rect metal4 [expr {$middle - 1.0}] [expr {$y + $cvb - 0.5}] [expr {$middle + 1.0}] $channel
    }
}
set mim_right [expr {$cvb_x + 2.0 * $cvb + $gap + 1.66}]
rect metal3 [expr {$mim_x - 0.2}] 1.8 $mim_right 73.1

# top-plate stacks and tongues
# Each via2 is set 0.6 um below its via3 rather than under it, as in the OTA.
foreach net {vdc vb dcmid nbias} {
    set y $stack($net)
    rect metal2 [expr {$stack_x - 0.3}] [expr {$y - 0.9}] [expr {$stack_x + 0.3}] [expr {$y + 0.16}]
    rect metal3 [expr {$stack_x - 0.3}] [expr {$y - 0.9}] [expr {$stack_x + 0.3}] [expr {$y + 0.3}]
    via via2 $stack_x [expr {$y - 0.6}] 0.4
    via via3 $stack_x $y 0.4
    set end [expr {$net eq "vb" ? $stack_x + 0.35 : $mim_x + 0.7}]
    rect metal4 [expr {$stack_x - 0.35}] [expr {$y - 0.3}] $end [expr {$y + 0.3}]
}
rect metal4 [expr {$stack_x - 0.35}] [expr {$channel - 0.25}] [expr {$cvb_x + 2.0 * $cvb}] [expr {$channel + 0.25}]

# bottom plate down to the vss rail
rect metal3 60.0 0.2 76.0 1.8
rect metal2 60.0 0.15 76.0 1.25
for {set x 60.5} {$x < 76.0} {set x [expr {$x + 2.0}]} {
    via via2 $x 0.7 0.4
    via via1 [expr {$x + 1.0}] 0.7
}

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
# Pads of 1 um on metal2 at the cell edge, rails labelled on metal1.

foreach {name layer x1 y1 x2 y2} [list \
        vdd   metal1  3.0  $vdd_y  4.0  $height \
        vss   metal1  3.0  0.0     4.0  $rail \
        en    metal2  [expr {$line(en) - 0.5}]    74.0  [expr {$line(en) + 0.5}]    $height \
        ibias metal2  [expr {$line(ibias) - 0.5}] 74.0  [expr {$line(ibias) + 0.5}] $height \
        in    metal2  3.0  0.0  4.0  1.0 \
        vb    metal2  [expr {$vb_x - 0.5}]        0.0   [expr {$vb_x + 0.5}]        1.0 \
        vdc   metal2  [expr {$line(vdc) - 0.5}]   0.0   [expr {$line(vdc) + 0.5}]   1.0 \
        nbias metal2  [expr {$line(nbias) - 0.5}] 0.0   [expr {$line(nbias) + 0.5}] 1.0 \
        pbias metal2  [expr {$line(pbias) - 0.5}] 0.0   [expr {$line(pbias) + 0.5}] 1.0] {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

save bias
writeall force
gds write bias.gds
quit -noprompt
