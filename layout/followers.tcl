# ------------------------------------------------------------------------------
# followers.tcl  matched output follower pair layout
# ------------------------------------------------------------------------------

# Start from an empty cell, because load reads a followers.mag left by an
# earlier run.
file delete -force followers.mag
drc off
load followers

# ------------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------------
# The followers sit in one deep n-well, each in its own p-well, with an n-well
# ring round both and a bar between them. The tails sit below, in the
# substrate, with their straps between the tails and the well.

set width       45.0
set height      24.4
set centre      [expr {$width / 2}]

set rail        1.2
set ring        1.7
set ring_bottom 9.0
set dnw_inset   0.4
set bar         0.6

set follower_y  16.7
set follower_dx 10.7
set tail_y      4.0
set tail_pitch  4.0

# horizontal metal2 straps above the tails: centre y and x extent from centre
array set strap {vss 6.85  outn 7.65  outp 8.45}
array set reach {vss {-11.9 11.9}  outn {-3.85 13.15}  outp {-13.15 7.85}}

# each follower's p-well tap lands on the strap of its source
array set body {mfp outp  mfn outn}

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
    global centre follower_dx follower_y height body strap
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

    # sources on a metal2 strap, drains up to the vdd rail
    set source_y [expr {$y - 2.0}]
    rect m2 [expr {$x - 9.31}] [expr {$source_y - 0.25}] [expr {$x + 9.31}] [expr {$source_y + 0.25}]
    for {set k 0} {$k <= 8} {incr k} {
        set stripe [expr {$x - 9.16 + 2.29 * $k}]
        if {$k % 2 == 0} {
            via1 $stripe $source_y
        } else {
            rect m1 [expr {$stripe - 0.115}] [expr {$y + 5.0}] [expr {$stripe + 0.115}] [expr {$height - 0.6}]
        }
    }

    # source riser from the tail strap, and the column to the top pad
    set riser_x [expr {$x + $side * 2.3}]
    rect m2 [expr {$riser_x - 0.15}] [expr {$strap($source) - 0.25}] \
        [expr {$riser_x + 0.15}] [expr {$source_y + 0.25}]
    rect m2 [expr {$x - 0.15}] $source_y [expr {$x + 0.15}] $height
    rect m2 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height

    # p-well tap: a contact on the guard ring's bottom side, down to a strap
    set tie_x [expr {$x - $side * 4.7}]
    rect viali [expr {$tie_x - 0.3}] [expr {$y - 5.715}] [expr {$tie_x + 0.3}] [expr {$y - 5.545}]
    rect m1 [expr {$tie_x - 0.36}] [expr {$y - 5.745}] [expr {$tie_x + 0.36}] [expr {$y - 5.515}]
    column $tie_x [expr {$y - 5.63}] $body($name)
}

follower mfp outp -1
follower mfn outn  1

# ------------------------------------------------------------------------------
# wells
# ------------------------------------------------------------------------------
# The n-well ring covers the deep n-well edge from 0.4 um outside to 1.3 um
# inside (nwell.5a asks 1.03). The bottom side carries no metal1, so that the
# p-well ties can cross it.

set ring_top [expr {$height - $ring}]
rect nwell 0 $ring_bottom $width [expr {$ring_bottom + $ring}]
rect nwell 0 $ring_top $width $height
rect nwell 0 $ring_bottom $ring $height
rect nwell [expr {$width - $ring}] $ring_bottom $width $height
rect nwell [expr {$centre - $bar}] $ring_bottom [expr {$centre + $bar}] $height
rect dnwell $dnw_inset [expr {$ring_bottom + $dnw_inset}] \
    [expr {$width - $dnw_inset}] [expr {$height - $dnw_inset}]

set tap_in  0.55
set tap_out 1.15
tap nsd nsc $tap_in [expr {$ring_bottom + $tap_in}] [expr {$width - $tap_in}] [expr {$ring_bottom + $tap_out}] 0
tap nsd nsc $tap_in [expr {$ring_top + $tap_in}] [expr {$width - $tap_in}] [expr {$ring_top + $tap_out}]
tap nsd nsc $tap_in [expr {$ring_bottom + $tap_in}] $tap_out [expr {$ring_top + $tap_out}]
tap nsd nsc [expr {$width - $tap_out}] [expr {$ring_bottom + $tap_in}] \
    [expr {$width - $tap_in}] [expr {$ring_top + $tap_out}]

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
# ports
# ------------------------------------------------------------------------------

set number 1
foreach {net layer x0 y0 x1 y1} [list \
        vdd  m1 0 [expr {$height - $rail}] $width $height \
        vss  m1 0 0 $width $rail \
        inp  m2 [expr {$centre - 16.925}] 0 [expr {$centre - 15.925}] 1.0 \
        inn  m2 [expr {$centre + 15.925}] 0 [expr {$centre + 16.925}] 1.0 \
        outp m2 [expr {$centre - 11.2}] [expr {$height - 1.0}] [expr {$centre - 10.2}] $height \
        outn m2 [expr {$centre + 10.2}] [expr {$height - 1.0}] [expr {$centre + 11.2}] $height \
        nbias m2 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 1.0] {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make $number
    incr number
}

save followers
writeall force
gds write followers.gds
quit -noprompt
