# ------------------------------------------------------------------------------
# followers.tcl  follower pair, cascodes and quiet filter layout
# ------------------------------------------------------------------------------

# Start from an empty cell, because load reads a followers.mag left by an
# earlier run.
file delete -force followers.mag
drc off
load followers

# ------------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------------
# Each follower sits in a p-well of its own deep n-well pocket, and the
# pocket's n-well ring is tied to the follower's output, so no well junction
# of an output reaches vdd. The tails sit below, in the substrate, with their
# straps between the tails and the pockets. The cascodes, the CQUIET rows and
# the RQUIET bank sit above the pockets.

set width       55.3
set height      71.6
set centre      [expr {$width / 2}]

set rail        1.2
set ring        1.7
set ring_bottom 9.0
set pocket_top  24.4
set pocket_half 11.8
set dnw_inset   0.4

set follower_y  16.7
set follower_dx 14.55
set tail_y      4.0
set tail_pitch  4.0

# horizontal metal2 straps above the tails: centre y and x extent from centre
array set strap {vss 6.85  outn 7.65  outp 8.45}
array set reach {vss {-11.9 11.9}  outn {-3.8 17.05}  outp {-17.05 7.8}}

# each follower's p-well tap lands on the strap of its source
array set body {mfp outp  mfn outn}

# above the pockets: drain straps, the quiet bar (bottom and top) under the
# cascode and lower CQUIET gate pads, the two CQUIET rows and the bank. The
# bar's via row is set off its middle, which lies off the 5 nm grid, because
# a via1 centred there snaps to 0.255 um and is written with no cut.
set drain_y     24.375
set quiet_y     {25.3 25.715}
set quiet_mid   25.51
set cascode_dx  4.6
set cascode_y   [expr {[lindex $quiet_y 1] + 2.505}]
set lower_y     [expr {[lindex $quiet_y 1] + 5.005}]
set upper_y     [expr {$lower_y + 11.91}]
set bank_x      2.5
set bank_y      48.08
set quiet_x     0.5

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# via1 centred at x, y with metal1 and metal2 grown to hold it
proc via1 {x y} {
    rect m1   [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 column from y_from to a strap, with its via1
proc column {x y_from net} {
    global strap
    rect m1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $strap($net)
    via1 $x $strap($net)
}

# tap stripe: diffusion, licon and li, and metal1 unless told otherwise
proc tap {diffusion contact x0 y0 x1 y1 {metal 1}} {
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    if {$metal} {
        rect m1 $x0 $y0 $x1 $y1
    }
    rect $contact [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    if {$metal} {
        rect mcon [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    }
}

# kit device with its cell origin at x, y
proc device {name type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# ------------------------------------------------------------------------------
# followers
# ------------------------------------------------------------------------------
# Offsets below are from the generator's cell origin for w 10, l 2, nf 8,
# gate contacts below: stripes every 2.29 um from -9.16, gate pads from -5.235
# to -5.005, guard ring bottom from -5.715 to -5.545. Side is -1 for the left
# device and +1 for the right, and every x is mirrored with it.

proc follower {name source side} {
    global centre follower_dx follower_y height body strap drain_y
    set x [expr {$centre + $side * $follower_dx}]
    set y $follower_y

    # 80/2 in eight 10 um fingers as the schematic, L of 2 um for matching
    device $name nfet_01v8_lvt $x $y w 10 l 2 nf 8 guard 1 topc 0 botc 1

    # gate strap and its column to the bottom pad
    rect m1 [expr {$x - 8.995}] [expr {$y - 5.235}] [expr {$x + 8.995}] [expr {$y - 5.005}]
    set gate_x [expr {$x + $side * 5.725}]
    via1 $gate_x [expr {$y - 5.08}]
    rect m2 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] [expr {$y - 5.08}]
    rect m2 [expr {$gate_x - 0.5}] 0 [expr {$gate_x + 0.5}] 1.0

    # sources on a metal2 strap that runs on to the ring's inner side, drains
    # up to the drain strap above the pocket
    set source_y [expr {$y - 2.0}]
    set inner [expr {$x - $side * 10.95}]
    rect m2 [expr {$x + $side * 9.31}] [expr {$source_y - 0.25}] \
        [expr {$inner - $side * 0.15}] [expr {$source_y + 0.25}]
    via1 $inner $source_y
    for {set k 0} {$k <= 8} {incr k} {
        set stripe [expr {$x - 9.16 + 2.29 * $k}]
        if {$k % 2 == 0} {
            via1 $stripe $source_y
        } else {
            rect m1 [expr {$stripe - 0.115}] [expr {$y + 5.0}] [expr {$stripe + 0.115}] [expr {$drain_y + 0.225}]
        }
    }
    rect m1 [expr {$x - 6.985}] [expr {$drain_y - 0.225}] [expr {$x + 6.985}] [expr {$drain_y + 0.225}]

    # source riser from the tail strap, and the column to the top pad
    set riser_x [expr {$x + $side * 2.3}]
    rect m2 [expr {$riser_x - 0.15}] [expr {$strap($source) - 0.25}] \
        [expr {$riser_x + 0.15}] [expr {$source_y + 0.25}]
    set out_x [expr {$x + $side * 8.1}]
    rect m2 [expr {$out_x - 0.15}] [expr {$source_y - 0.25}] [expr {$out_x + 0.15}] $height
    rect m2 [expr {$out_x - 0.5}] [expr {$height - 1.0}] [expr {$out_x + 0.5}] $height

    # p-well tap: a contact on the guard ring's bottom side, down to a strap
    set tie_x [expr {$x - $side * 4.7}]
    rect viali [expr {$tie_x - 0.3}] [expr {$y - 5.715}] [expr {$tie_x + 0.3}] [expr {$y - 5.545}]
    rect m1 [expr {$tie_x - 0.36}] [expr {$y - 5.745}] [expr {$tie_x + 0.36}] [expr {$y - 5.515}]
    column $tie_x [expr {$y - 5.63}] $body($name)
}

follower mfp outp -1
follower mfn outn  1

# ------------------------------------------------------------------------------
# deep n-well pockets
# ------------------------------------------------------------------------------
# Each ring covers its deep n-well edge from 0.4 um outside to 1.3 um inside
# (nwell.5a asks 1.03), and the pockets' deep n-wells stand 6.3 um apart
# (dnwell.3). Only the inner side carries metal1, where the source strap
# lands. The bottom side is crossed by the p-well ties and the top side by
# the drains, and the outer side of the left pocket runs beside the quiet
# column.

proc pocket {side} {
    global centre follower_dx pocket_half ring ring_bottom pocket_top dnw_inset
    set x [expr {$centre + $side * $follower_dx}]
    set outer [expr {$x + $side * $pocket_half}]
    set inner [expr {$x - $side * $pocket_half}]

    rect nwell $outer $ring_bottom $inner [expr {$ring_bottom + $ring}]
    rect nwell $outer [expr {$pocket_top - $ring}] $inner $pocket_top
    rect nwell $outer $ring_bottom [expr {$outer - $side * $ring}] $pocket_top
    rect nwell $inner $ring_bottom [expr {$inner + $side * $ring}] $pocket_top
    rect dnwell [expr {$outer - $side * $dnw_inset}] [expr {$ring_bottom + $dnw_inset}] \
        [expr {$inner + $side * $dnw_inset}] [expr {$pocket_top - $dnw_inset}]

    set low  [expr {$ring_bottom + 0.55}]
    set high [expr {$pocket_top - 0.55}]
    tap nsd nsc [expr {$outer - $side * 0.55}] $low [expr {$inner + $side * 0.55}] [expr {$low + 0.6}] 0
    tap nsd nsc [expr {$outer - $side * 0.55}] $high [expr {$inner + $side * 0.55}] [expr {$high - 0.6}] 0
    tap nsd nsc [expr {$outer - $side * 0.55}] $low [expr {$outer - $side * 1.15}] $high 0
    tap nsd nsc [expr {$inner + $side * 0.55}] $low [expr {$inner + $side * 1.15}] $high
}

pocket -1
pocket  1

# ------------------------------------------------------------------------------
# cascodes
# ------------------------------------------------------------------------------
# Native 1/0.9, gate contact below and bridged to the quiet bar. The outer
# stripe, the drain, rises to the vdd rail, and the inner one, the source,
# drops on metal2 across the quiet bar to the drain strap. The narrow device
# keeps 0.2 V across the cascode hot, where the native threshold is lowest.

proc cascode {name side} {
    global centre follower_dx cascode_dx cascode_y drain_y height rail quiet_y
    set x [expr {$centre + $side * ($follower_dx + $cascode_dx)}]

    device $name nfet_03v3_nvt $x $cascode_y w 1 l 0.9 nf 1 guard 0 topc 0 botc 1
    set source [expr {$x - $side * 0.595}]
    set drain [expr {$x + $side * 0.595}]
    set middle [expr {$cascode_y + 0.155}]
    rect m1 [expr {$drain - 0.115}] [expr {$cascode_y + 0.5}] \
        [expr {$drain + 0.115}] [expr {$height - $rail}]
    rect m1 [expr {$x - 0.38}] [expr {[lindex $quiet_y 1] - 0.1}] [expr {$x + 0.38}] [expr {$cascode_y - 0.6}]
    via1 $source $middle
    rect m2 [expr {$source - 0.15}] $drain_y [expr {$source + 0.15}] $middle
    via1 $source $drain_y
}

cascode mcp -1
cascode mcn  1

# ------------------------------------------------------------------------------
# quiet filter: RQUIET bank and CQUIET rows
# ------------------------------------------------------------------------------
# Bank stripe k centre is bank_x + (k - 2) * 0.83, contacts from 19.92 to
# 22.08 um either side of bank_y. Stripe 4 is RQUIET1 with vdd at its top,
# and the chain folds down to stripe 0, RQUIET5, whose bottom is quiet.
# Stripe 0 is the one farthest from the outp column.

lassign $quiet_y quiet_bottom quiet_top

device rquiet res_high_po_0p35 $bank_x $bank_y l 40 nx 5 guard 0
foreach k {0 1 2 3 4} {
    set stripe($k) [expr {$bank_x + ($k - 2) * 0.83}]
}
set bottom_contact [expr {$bank_y - 19.945}]
set top_contact    [expr {$bank_y + 19.945}]

foreach {left right} {3 4  1 2} {
    rect m1 [expr {$stripe($left) - 0.125}] [expr {$bottom_contact - 0.4}] \
        [expr {$stripe($right) + 0.125}] $bottom_contact
}
foreach {left right} {2 3  0 1} {
    rect m1 [expr {$stripe($left) - 0.125}] $top_contact \
        [expr {$stripe($right) + 0.125}] [expr {$top_contact + 0.4}]
}
rect m1 [expr {$stripe(4) - 0.125}] [expr {$top_contact + 1.5}] \
    [expr {$stripe(4) + 0.125}] [expr {$height - $rail}]
rect m1 [expr {$stripe(0) - 0.125}] $quiet_bottom \
    [expr {$stripe(0) + 0.125}] [expr {$bottom_contact - 1.5}]

# quiet bar from the pad column to MCN's gate pads
set bar_end [expr {$centre + $follower_dx + $cascode_dx + 1.125}]
rect m1 [expr {$quiet_x - 0.15}] $quiet_bottom $bar_end $quiet_top
via1 $quiet_x $quiet_mid
rect m2 [expr {$quiet_x - 0.15}] 0 [expr {$quiet_x + 0.15}] $quiet_mid
rect m2 [expr {$quiet_x - 0.5}] 0 [expr {$quiet_x + 0.5}] 1.0

# 60/10 as two rows of three 10 um fingers, gate pads outwards
device cquiet_lower nfet_01v8 $centre $lower_y w 10 l 10 nf 3 guard 0 topc 0 botc 1
device cquiet_upper nfet_01v8 $centre $upper_y w 10 l 10 nf 3 guard 0 topc 1 botc 0

# sources and drains on a vss bar between the rows, over a substrate tap
set row_gap_bottom [expr {$lower_y + 5.155}]
set row_gap_top    [expr {$upper_y - 5.155}]
rect m1 [expr {$centre - 15.55}] $row_gap_bottom [expr {$centre + 15.55}] $row_gap_top
tap psd psc [expr {$centre - 15.0}] [expr {$row_gap_bottom + 0.475}] \
    [expr {$centre + 15.0}] [expr {$row_gap_top - 0.475}]

# upper gate strap, tied down to the quiet bar over the outer fingers
set upper_gate [expr {$upper_y + 5.12}]
rect m1 [expr {$centre - 15.27}] [expr {$upper_y + 5.005}] [expr {$centre + 15.27}] [expr {$upper_y + 5.235}]
foreach dx {-10.29 10.29} {
    set x [expr {$centre + $dx}]
    via1 $x $quiet_mid
    via1 $x $upper_gate
    rect m2 [expr {$x - 0.15}] $quiet_mid [expr {$x + 0.15}] $upper_gate
}

# vss from the tail strap up between the pockets, over a substrate tap, and
# on metal2 across the quiet bar to the CQUIET vss bar
tap psd psc [expr {$centre - 0.35}] [expr {$ring_bottom + 0.5}] \
    [expr {$centre + 0.35}] [expr {$pocket_top - 0.5}]
set vss_foot [expr {$quiet_bottom - 0.4}]
set vss_bar  [expr {($row_gap_bottom + $row_gap_top) / 2}]
rect m1 [expr {$centre - 0.47}] [expr {$strap(vss) - 0.15}] [expr {$centre + 0.47}] $vss_foot
via1 $centre $vss_foot
via1 $centre $vss_bar
rect m2 [expr {$centre - 0.15}] $vss_foot [expr {$centre + 0.15}] $vss_bar

# ------------------------------------------------------------------------------
# tails: D A B B A D, A = MTP, B = MTN
# ------------------------------------------------------------------------------
# One 4/3 finger a call, gate contact below. Stripe offsets are +-1.645 from
# the finger's origin, and its gate pad spans +-1.48 from -2.235 to -2.005.
# Each finger lists its left and right stripe nets; sources face the centre.

set tail_row {
    dummy vss  vss
    mtp   outp vss
    mtn   outn vss
    mtn   vss  outn
    mtp   vss  outp
    dummy vss  vss
}

set index 0
foreach {role left right} $tail_row {
    set x [expr {$centre + ($index - 2.5) * $tail_pitch}]

    # 8/3 as two 4/3 fingers, as the schematic, long L to match the tails
    device tail$index nfet_01v8 $x $tail_y w 4 l 3 nf 1 guard 0 topc 0 botc 1
    column [expr {$x - 1.645}] [expr {$tail_y + 2.0}] $left
    column [expr {$x + 1.645}] [expr {$tail_y + 2.0}] $right
    # Each dummy's outer stripe is joined to its gate pad, whose column drops
    # to the rail, and this is the vss strap's only path to the rail. The
    # rail holds no via1, because Magic cut the vss port label back to one.
    if {$role eq "dummy"} {
        set outer [expr {$index == 0 ? -1 : 1}]
        rect m1 [expr {$x - 0.3}] [expr {$rail - 0.2}] [expr {$x + 0.3}] [expr {$tail_y - 2.1}]
        rect m1 [expr {$x + $outer * 1.76}] [expr {$tail_y - 2.235}] \
            [expr {$x + $outer * 1.48}] [expr {$tail_y - 1.8}]
    }
    incr index
}

# nbias gate strap and its column to the bottom pad
rect m1 [expr {$centre - 7.48}] [expr {$tail_y - 2.235}] [expr {$centre + 7.48}] [expr {$tail_y - 2.005}]
via1 $centre [expr {$tail_y - 2.16}]
rect m2 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] [expr {$tail_y - 2.16}]
rect m2 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 1.0

# ------------------------------------------------------------------------------
# straps and rails
# ------------------------------------------------------------------------------

foreach net {vss outn outp} {
    lassign $reach($net) from to
    rect m2 [expr {$centre + $from}] [expr {$strap($net) - 0.25}] \
        [expr {$centre + $to}] [expr {$strap($net) + 0.25}]
}

rect m1 0 0 $width $rail
tap psd psc 0.3 0.3 [expr {$width - 0.3}] [expr {$rail - 0.3}]
rect m1 0 [expr {$height - $rail}] $width $height

# ------------------------------------------------------------------------------
# ports and probed nets
# ------------------------------------------------------------------------------

set gate_dx [expr {$follower_dx + 5.725}]
set out_dx  [expr {$follower_dx + 8.1}]
set number 1
foreach {net layer x0 y0 x1 y1} [list \
        vdd   m1 0 [expr {$height - $rail}] $width $height \
        vss   m1 0 0 $width $rail \
        inp   m2 [expr {$centre - $gate_dx - 0.5}] 0 [expr {$centre - $gate_dx + 0.5}] 1.0 \
        inn   m2 [expr {$centre + $gate_dx - 0.5}] 0 [expr {$centre + $gate_dx + 0.5}] 1.0 \
        outp  m2 [expr {$centre - $out_dx - 0.5}] [expr {$height - 1.0}] \
                 [expr {$centre - $out_dx + 0.5}] $height \
        outn  m2 [expr {$centre + $out_dx - 0.5}] [expr {$height - 1.0}] \
                 [expr {$centre + $out_dx + 0.5}] $height \
        nbias m2 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 1.0 \
        quiet m2 [expr {$quiet_x - 0.5}] 0 [expr {$quiet_x + 0.5}] 1.0] {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make $number
    incr number
}

foreach {net side} {drainp -1  drainn 1} {
    set x [expr {$centre + $side * $follower_dx}]
    box [um [expr {$x - 0.5}]] [um [expr {$drain_y - 0.225}]] \
        [um [expr {$x + 0.5}]] [um [expr {$drain_y + 0.225}]]
    label $net c m1
}

# ------------------------------------------------------------------------------
# pocket junctions for the supply-rejection bench
# ------------------------------------------------------------------------------
# The extraction holds each pocket's deep n-well to substrate junction as a
# fixed capacitance, so the psrr bench adds the kit's ps2dn diode from this
# include. The deep n-well is read back from each half of the cell, and each
# pocket's is one rectangle, so its bounding box gives area and perimeter.

set scale [cif scale out]
set include [open followers_pocket.sp w]
puts $include "* followers_pocket.sp  generated by layout/followers.tcl, do not edit"
puts $include "* deep n-well area (um2) and perimeter (um) of each pocket, by its output"

foreach {net x0 x1} [list outp 0 $centre  outn $centre $width] {
    box [um $x0] [um 0] [um $x1] [um $height]
    select area dnwell
    if {[lindex [what -list] 0] ne "dnwell"} {
        error "no deep n-well pocket found for $net"
    }
    lassign [select bbox] llx lly urx ury
    set pocket_width  [format %.3f [expr {($urx - $llx) * $scale}]]
    set pocket_height [format %.3f [expr {($ury - $lly) * $scale}]]
    set area          [format %.6g [expr {$pocket_width * $pocket_height}]]
    set perimeter     [format %.6g [expr {2 * ($pocket_width + $pocket_height)}]]
    puts $include [format ".param %-22s = %s" pocket_area_$net $area]
    puts $include [format ".param %-22s = %s" pocket_perimeter_$net $perimeter]
    select clear
}
close $include

save followers
writeall force
gds write followers.gds
quit -noprompt
