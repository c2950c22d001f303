# ------------------------------------------------------------------------------
# rectifier.tcl  rectifier core layout
# ------------------------------------------------------------------------------

# Start from an empty cell: load would read back the rectifier.mag of an
# earlier run, whose generated devices were never saved.
file delete -force rectifier.mag
drc off
snap internal
load rectifier

# ------------------------------------------------------------------------------
# finger order
# ------------------------------------------------------------------------------
# One nf 1 device a finger, left to right, each with the strap its source
# lands on. M2 and the switched replica M2W sit on M1's centroid, M2W on the
# inner side. The tails are A B B A.

set main_row {
    dummy vss
    m1 s1  m1 s1  m1 s1  m1 s1  m1 s1
    m2 s2
    m2w s2
    m1 s1  m1 s1  m1 s1  m1 s1  m1 s1
    m1 s1  m1 s1  m1 s1  m1 s1  m1 s1
    m2w s2
    m2 s2
    m1 s1  m1 s1  m1 s1  m1 s1  m1 s1
    dummy vss
}
set tail_row {
    dummy vss  mt1 vss  mt2 vss  mt2 vss  mt1 vss  dummy vss
}

# gate and drain nets
array set gate {
    m1    in     m2    vo     m2w   vo     mt1   nbias  mt2   nbias  dummy vss
    mwin  wide   mwip  wide   msw   wideb
}
array set drain {m1 vdd  m2 vdd  m2w dw  mt1 s1  mt2 s2  dummy vss}

# ------------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------------

set main_x     2.0
set main_pitch 1.5
set tail_gap   1.4
set tail_pitch 4.0
set row_y      31.3

# horizontal metal2 straps: bottom edge, 0.5 um wide
array set strap {
    wide   18.6   wideb  19.6   dw     26.2   vss    27.25  s1     28.3
    s2     29.35  vdd    30.4   nbias  35.2   in     37.2   vo     38.1
}

set ring_width 0.6
set ring_top   39.2
set cap_top    26.9

# range switch: bottom of every diffusion, and MWIN's left edge from the end
# of the main row
set switch_y      21.0
set switch_offset 5.58

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 centred at x, y, with metal1 grown to hold it
proc via1 {x y} {
    rect m1   [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 column from y_from down or up to a strap, with its via1
proc drop {x y_from net} {
    global strap
    set y [expr {$strap($net) + 0.25}]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y_from)}] [expr {$x + 0.115}] [expr {max($y, $y_from)}]
    via1 $x $y
}

# tap stripe: tap, licon, li, mcon and metal1, substrate unless told
proc tap {x0 y0 x1 y1 {diffusion psd} {contact psc}} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect li   $x0 $y0 $x1 $y1
    rect m1   $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect mcon [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
}

# One finger with its lower left corner at x, y. Every other finger has its
# drain on the right, so that neighbours face each other with the same net.
# Stripe and gate contact offsets are those of the kit's generator with
# guard 0 and the gate contact on top.
proc finger {name device source w l x y flip} {
    global gate drain ring_top drain_x
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 \
        guard 0 topc 1 botc 0
    set stripe_y [expr {$y + 0.13}]
    set left  [expr {$x + 0.145}]
    set right [expr {$x + $l + 0.435}]
    if {$flip} {lassign [list $right $left] left right}
    drop $left  $stripe_y $drain($device)
    drop $right $stripe_y $source
    lappend drain_x($device) $left
    set gate_x [expr {$x + 0.29 + $l / 2.0}]
    set gate_y [expr {$y + $w + 0.29}]
    if {$device eq "dummy"} {
        rect m1 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$ring_top + 0.3}]
    } else {
        drop $gate_x $gate_y $gate($device)
    }
}

# One row of fingers from x; returns the right edge of its last diffusion.
proc row {prefix order w l x pitch} {
    global row_y
    set index 0
    foreach {device source} $order {
        finger $prefix$index $device $source $w $l $x $row_y [expr {$index % 2}]
        set x [expr {$x + $pitch}]
        incr index
    }
    expr {$x - $pitch + $l + 0.58}
}

# One device of the range switch, its diffusion's lower left corner at x, y
# and its gate contact below, dropped to the strap of its gate net. The
# generator's origin lies 0.18 um left of a pfet's diffusion, inside its
# n-well, and 0.5 um (pfet) or 0.44 um (nfet) below it.
proc switched {name type w l x y} {
    global gate
    set inset [expr {$type eq "pfet_01v8" ? 0.18 : 0.0}]
    set below [expr {$type eq "pfet_01v8" ? 0.5 : 0.44}]
    box [expr {$x - $inset}]um [expr {$y - $below}]um [expr {$x - $inset}]um [expr {$y - $below}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 \
        guard 0 topc 0 botc 1
    drop [expr {$x + 0.29 + $l / 2.0}] [expr {$y - 0.3}] $gate($name)
}

# MIM capacitor with its top edge at cap_top. The top plate is reached on
# metal4 from a via stack on the net's strap, and the stack keeps 1.34 um of
# metal3 clearance from the MIM edge (capm.11).
proc capacitor {name size x net} {
    global cap_top strap
    set y [expr {$cap_top - $size - 0.4}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size

    # top plate
    set stack_x [expr {$x + 4.0}]
    set stack_y [expr {$strap($net) + 0.25}]
    rect m3   [expr {$stack_x - 0.6}] [expr {$stack_y - 0.3}] [expr {$stack_x + 0.6}] [expr {$stack_y + 0.3}]
    rect via2 [expr {$stack_x - 0.44}] [expr {$stack_y - 0.14}] [expr {$stack_x - 0.16}] [expr {$stack_y + 0.14}]
    rect via3 [expr {$stack_x + 0.1}] [expr {$stack_y - 0.16}] [expr {$stack_x + 0.42}] [expr {$stack_y + 0.16}]
    rect m4   [expr {$stack_x + 0.05}] [expr {$cap_top - 1.0}] [expr {$stack_x + 0.47}] [expr {$stack_y + 0.25}]

    # bottom plate to the vss strap
    set via_y [expr {$strap(vss) + 0.25}]
    rect m3 [expr {$x + 5.0}] [expr {$cap_top - 0.1}] [expr {$x + 6.5}] [expr {$via_y + 0.3}]
    rect via2 [expr {$x + 5.2}] [expr {$via_y - 0.14}] [expr {$x + 5.48}] [expr {$via_y + 0.14}]
    rect via2 [expr {$x + 6.02}] [expr {$via_y - 0.14}] [expr {$x + 6.3}] [expr {$via_y + 0.14}]
}

# ------------------------------------------------------------------------------
# transistor rows
# ------------------------------------------------------------------------------

set main_end [row main $main_row 5 0.5 $main_x $main_pitch]
set tail_x   [expr {$main_end + $tail_gap}]
set tail_end [row tail $tail_row 3 3 $tail_x $tail_pitch]

# ------------------------------------------------------------------------------
# hold and replica capacitors
# ------------------------------------------------------------------------------

capacitor c1 25 5.0 s1
capacitor c2 7 [expr {$tail_x + 7.0}] s2

# ------------------------------------------------------------------------------
# range switch: inverter and drain switch
# ------------------------------------------------------------------------------
# Below the straps between C1 and C2, away from the RF input and the hold
# nodes. Only dw reaches the main row, on a strap of its own under vss. The
# gates land on the wide and wideb straps below the devices, and both straps
# run under every gate.

set mwin_x [expr {$main_end - $switch_offset}]
set mwip_x [expr {$mwin_x + 1.6}]
set msw_x  [expr {$mwin_x + 3.0}]
set vdd_x  [expr {$main_end + $tail_gap / 2.0}]
set wide_x [expr {$mwin_x - 0.35}]

# inverter: minimum devices, as the schematic
switched mwin nfet_01v8 0.5 0.15 $mwin_x $switch_y
switched mwip pfet_01v8 1   0.15 $mwip_x $switch_y

# drain switch, L of 0.5 for low leakage off
switched msw  pfet_01v8 2   0.5  $msw_x  $switch_y

# wideb: inverter drains joined above, and down between the two devices
set jumper_y [expr {$switch_y + 1.3}]
rect m1 [expr {$mwin_x + 0.47}] [expr {$switch_y + 0.5}] [expr {$mwin_x + 0.7}] [expr {$jumper_y + 0.3}]
rect m1 [expr {$mwip_x + 0.03}] [expr {$switch_y + 1.0}] [expr {$mwip_x + 0.26}] [expr {$jumper_y + 0.3}]
rect m1 [expr {$mwin_x + 0.47}] $jumper_y [expr {$mwip_x + 0.26}] [expr {$jumper_y + 0.3}]
set wideb_x [expr {($mwin_x + 0.7 + $mwip_x + 0.03) / 2.0}]
drop $wideb_x [expr {$jumper_y + 0.15}] wideb

# vss: MWIN's source up to the vss strap, with a substrate tap beside it
drop [expr {$mwin_x + 0.145}] [expr {$switch_y + 0.25}] vss
tap [expr {$mwin_x - 1.0}] $switch_y [expr {$mwin_x - 0.4}] [expr {$jumper_y + 0.3}]
rect m1 [expr {$mwin_x - 0.4}] $jumper_y [expr {$mwin_x + 0.26}] [expr {$jumper_y + 0.3}]

# vdd: n-well tap over both p-devices, fed down the gap between the rows
set well_tap_y [expr {$switch_y + 2.4}]
tap $mwip_x $well_tap_y [expr {$vdd_x + 0.3}] [expr {$well_tap_y + 0.6}] nsd nsc
rect nwell [expr {$mwin_x + 1.2}] [expr {$switch_y - 0.5}] [expr {$vdd_x + 0.55}] [expr {$well_tap_y + 0.8}]
foreach x [list [expr {$mwip_x + 0.585}] [expr {$msw_x + 0.145}]] {
    rect m1 [expr {$x - 0.115}] [expr {$switch_y + 0.5}] [expr {$x + 0.115}] [expr {$well_tap_y + 0.3}]
}
drop $vdd_x [expr {$well_tap_y + 0.3}] vdd

# dw: switch drain on metal2, straight up into its strap
set dw_x [expr {$msw_x + 0.935}]
via1 $dw_x [expr {$switch_y + 1.0}]
rect m2 [expr {$dw_x - 0.25}] [expr {$switch_y + 0.75}] [expr {$dw_x + 0.25}] $strap(dw)

# wide on metal2 from its strap to the cell's bottom edge
rect m2 [expr {$wide_x - 0.25}] 0 [expr {$wide_x + 0.25}] $strap(wide)

# ------------------------------------------------------------------------------
# straps
# ------------------------------------------------------------------------------

set ring_right  [expr {$tail_end + 1.0}]
set outer_right [expr {$ring_right + $ring_width}]
set outer_top   [expr {$ring_top + $ring_width}]
set gates_end   [expr {$msw_x + 0.79}]

foreach {net x0 x1} [list \
        vdd   $main_x [expr {$vdd_x + 0.25}] \
        in    $main_x $main_end \
        vo    $main_x $main_end \
        s1    $main_x $tail_end \
        s2    $main_x $tail_end \
        nbias $tail_x $tail_end \
        vss   0       $outer_right \
        dw    [expr {[tcl::mathfunc::min {*}$drain_x(m2w)] - 0.25}] [expr {$dw_x + 0.25}] \
        wideb [expr {$wideb_x - 0.25}] $gates_end \
        wide  [expr {$wide_x - 0.25}] $gates_end] {
    rect m2 $x0 $strap($net) $x1 [expr {$strap($net) + 0.5}]
}
via1 [expr {$ring_width / 2}] [expr {$strap(vss) + 0.25}]
via1 [expr {$ring_right + $ring_width / 2}] [expr {$strap(vss) + 0.25}]

# ------------------------------------------------------------------------------
# substrate tap ring
# ------------------------------------------------------------------------------

tap 0 0 $outer_right $ring_width
tap 0 $ring_top $outer_right $outer_top
tap 0 0 $ring_width $outer_top
tap $ring_right 0 $outer_right $outer_top

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------

set number 1
foreach {net x y} [list \
        vdd   $main_x $strap(vdd) \
        vss   $main_x $strap(vss) \
        in    $main_x $strap(in) \
        vo    $main_x $strap(vo) \
        s1    $main_x $strap(s1) \
        s2    $main_x $strap(s2) \
        nbias $tail_x $strap(nbias) \
        wide  [expr {$wide_x - 0.25}] 0] {
    box ${x}um ${y}um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
    label $net c m2
    port make $number
    incr number
}

save rectifier
gds write rectifier.gds
quit -noprompt
