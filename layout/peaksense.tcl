# ------------------------------------------------------------------------------
# peaksense.tcl  detector macro: leaves, straps, rails and pins
# ------------------------------------------------------------------------------

# The leaves are read from the GDS files that their own scripts wrote, and are
# never redrawn here, so a change to a leaf reaches the macro only through its
# GDS. The macro cell starts empty, because load reads an old peaksense.mag.
file delete -force peaksense.mag
drc off
snap internal
foreach leaf {rectifier ota bias followers} {
    gds read $leaf.gds
}

# ------------------------------------------------------------------------------
# leaf outlines and pads
# ------------------------------------------------------------------------------
# The rectifier's width is read from its GDS, because the planted faults widen
# it and the OTA and the S1/S2 channel follow its right edge. Its wide pad and
# the followers' outline and pads are read the same way, so that a redrawn
# followers cell is placed by its true outline.

# outline of a leaf in its own um: left, bottom, right, top
proc outline {leaf} {
    load $leaf
    select top cell
    set corners [box values]
    box 0 0 1um 1um
    set unit [expr {double([lindex [box values] 2])}]
    lmap value $corners {expr {$value / $unit}}
}

# box of a port label in a leaf, in the same form
proc label_box {leaf net} {
    load $leaf
    box 0 0 1um 1um
    set unit [expr {double([lindex [box values] 2])}]
    findlabel $net
    lmap value [box values] {expr {$value / $unit}}
}

set rectifier_right [lindex [outline rectifier] 2]
set wide_pad [label_box rectifier wide]

lassign [outline followers] followers_left followers_bottom followers_right followers_top
foreach net {quiet inp nbias inn outp outn} {
    set followers_pad($net) [lindex [label_box followers $net] 0]
}
load peaksense

# ------------------------------------------------------------------------------
# floorplan (um)
# ------------------------------------------------------------------------------
# The OTA sits 4.075 um above the rectifier, so that S1 falls and S2 rises by
# the same 4.875 um between the two cells. The followers' outline has its
# lower left corner at 132, 57.

set ota_x [expr {12.0 + $rectifier_right + 7.715}]
array set origin [list \
    rectifier {12.0 4.0} \
    ota       [list $ota_x 8.075] \
    bias      {3.0 57.0} \
    followers [list [expr {132.0 - $followers_left}] [expr {57.0 - $followers_bottom}]]]

# channel tracks on metal4, bottom edge, 0.6 um wide
array set track {vo 46.5  nbias 48.5  pbias 50.5  vdc 52.5  quiet 54.5}

# bias pads on its bottom and top edges, left edge x in leaf um
array set bias_pad {in 3.0  vb 6.115  vdc 9.2  nbias 30.5  pbias 42.8  en 12.9  ibias 19.0}

# top edges in leaf um, and widths
array set top_edge [list bias 75.0  followers $followers_top]
array set width    {bias 126.0  ota 80.0}

set rail        2.0
set strap_width 3.0
set top         [expr {[lindex $origin(bias) 1] + $top_edge(bias) + 2.0}]
set right       [expr {max([lindex $origin(followers) 0] + $followers_right, $ota_x + $width(ota)) + 4.0 + $strap_width}]
set channel_x   [expr {12.0 + $rectifier_right + 3.715}]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 onto a leaf's metal1 strap, metal1 kept inside a 0.4 um strap
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    square m2 $x $y 0.3
}

proc via2 {x y} {
    square m2 $x $y 0.3
    square via2 $x $y 0.2
    square m3 $x $y 0.3
}

proc via3 {x y} {
    square m3 $x $y 0.3
    square via3 $x $y 0.2
    square m4 $x $y 0.3
}

# horizontal and vertical wires, 0.6 um wide, centred on the given line
proc wire {layer x0 y0 x1 y1} {
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - 0.3}] [expr {$y0 - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$y0 + 0.3}]
    } else {
        rect $layer [expr {$x0 - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x0 + 0.3}] [expr {max($y0, $y1) + 0.3}]
    }
}

# substrate tap stripe under a metal1 rail
proc tap {x0 y0 x1 y1} {
    rect m1   $x0 $y0 $x1 $y1
    rect psd  [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect li   [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect psc  [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
    rect mcon [expr {$x0 + 0.27}] [expr {$y0 + 0.27}] [expr {$x1 - 0.27}] [expr {$y1 - 0.27}]
}

# leaf point to macro point
proc at {leaf x y} {
    global origin
    list [expr {[lindex $origin($leaf) 0] + $x}] [expr {[lindex $origin($leaf) 1] + $y}]
}

# metal2 drop from a top-row pad down to a channel track, with its via stack
proc drop {leaf pad_x net} {
    global origin track
    lassign [at $leaf [expr {$pad_x + 0.5}] 0.5] x y
    wire m2 $x $y $x [expr {$track($net) + 0.3}]
    via2 $x [expr {$track($net) + 0.3}]
    via3 $x [expr {$track($net) + 0.3}]
    return $x
}

# ------------------------------------------------------------------------------
# leaves
# ------------------------------------------------------------------------------

foreach leaf {rectifier ota bias followers} {
    lassign $origin($leaf) x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell $leaf child 0 0 parent ${x}um ${y}um
    identify x$leaf
}

# ------------------------------------------------------------------------------
# hold nodes S1 and S2, rectifier to OTA
# ------------------------------------------------------------------------------
# Mirror images of each other: a metal2 stub from the rectifier's strap, a
# metal3 run of equal length, and a metal2 stub onto the OTA's gate strap.

foreach {net strap gate} {s1 28.55 19.6  s2 29.6 30.4} {
    lassign [at rectifier [expr {$rectifier_right - 2.0}] $strap] x_from y_from
    lassign [at ota 14.3 $gate] x_to y_to
    wire m2 $x_from $y_from $channel_x $y_from
    via2 $channel_x $y_from
    wire m3 $channel_x $y_from $channel_x $y_to
    via2 $channel_x $y_to
    wire m2 $channel_x $y_to $x_to $y_to
    via1 $x_to $y_to
    box [expr {$channel_x - 0.3}]um [expr {$y_from - 0.3}]um [expr {$channel_x + 0.3}]um [expr {$y_from + 0.3}]um
    label $net c m2
}

# ------------------------------------------------------------------------------
# VO: OTA output to the replica gates and the OUTP follower
# ------------------------------------------------------------------------------

lassign [at rectifier 34.0 38.35] x_rectifier y_strap
wire m2 $x_rectifier $y_strap $x_rectifier [expr {$track(vo) + 0.3}]
via2 $x_rectifier [expr {$track(vo) + 0.3}]
via3 $x_rectifier [expr {$track(vo) + 0.3}]

lassign [at ota 47.0 15.8] x_ota y_riser
wire m3 $x_ota $y_riser $x_ota [expr {$track(vo) + 0.3}]
via3 $x_ota [expr {$track(vo) + 0.3}]

set x_follower [drop followers $followers_pad(inp) vo]
wire m4 $x_rectifier [expr {$track(vo) + 0.3}] [expr {max($x_ota, $x_follower)}] [expr {$track(vo) + 0.3}]

# ------------------------------------------------------------------------------
# bias lines: nbias, pbias, VDC
# ------------------------------------------------------------------------------

lassign [at rectifier [expr {$rectifier_right - 6.3}] 35.45] x_tails y_strap
wire m2 $x_tails $y_strap $x_tails [expr {$track(nbias) + 0.3}]
via2 $x_tails [expr {$track(nbias) + 0.3}]
via3 $x_tails [expr {$track(nbias) + 0.3}]
set x_bias [drop bias $bias_pad(nbias) nbias]
set x_follower [drop followers $followers_pad(nbias) nbias]
wire m4 [expr {min($x_bias, $x_tails)}] [expr {$track(nbias) + 0.3}] $x_follower [expr {$track(nbias) + 0.3}]

lassign [at ota 30.0 18.1] x_ota y_strap
via1 $x_ota $y_strap
via2 $x_ota $y_strap
wire m3 $x_ota $y_strap $x_ota [expr {$track(pbias) + 0.3}]
via3 $x_ota [expr {$track(pbias) + 0.3}]
set x_bias [drop bias $bias_pad(pbias) pbias]
wire m4 $x_bias [expr {$track(pbias) + 0.3}] $x_ota [expr {$track(pbias) + 0.3}]

set x_bias [drop bias $bias_pad(vdc) vdc]
set x_follower [drop followers $followers_pad(inn) vdc]
wire m4 $x_bias [expr {$track(vdc) + 0.3}] $x_follower [expr {$track(vdc) + 0.3}]

foreach net {vo nbias pbias vdc} {
    set y [expr {$track($net) + 0.3}]
    box [expr {$channel_x + 10.0}]um [expr {$y - 0.3}]um [expr {$channel_x + 11.0}]um [expr {$y + 0.3}]um
    label $net c m4
}

# quiet: the followers' filtered supply down to the OTA pair's well, on its
# own track next to the top row
lassign [at ota 42.8 33.5] x_ota y_riser
wire m3 $x_ota [expr {$y_riser - 0.3}] $x_ota [expr {$track(quiet) + 0.3}]
via3 $x_ota [expr {$track(quiet) + 0.3}]
set x_follower [drop followers $followers_pad(quiet) quiet]
wire m4 $x_ota [expr {$track(quiet) + 0.3}] $x_follower [expr {$track(quiet) + 0.3}]
box [expr {$x_ota + 1.0}]um [expr {$track(quiet)}]um [expr {$x_ota + 2.0}]um [expr {$track(quiet) + 0.6}]um
label quiet c m4

# VB has no wire outside the bias cell; a pad of the top cell keeps its name
lassign [at bias [expr {$bias_pad(vb) + 0.5}] 0.5] x y
square m2 $x $y 0.5
box [expr {$x - 0.5}]um [expr {$y - 0.5}]um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
label vb c m2

# ------------------------------------------------------------------------------
# RF input: left edge, between vss shields, to M1's gates and R_in
# ------------------------------------------------------------------------------

lassign [at rectifier 2.5 37.45] x_gate y_in
lassign [at bias [expr {$bias_pad(in) + 0.5}] 0.5] x_bias y_bias
wire m2 0.3 $y_in $x_gate $y_in
wire m2 $x_bias $y_in $x_bias $y_bias
foreach y [list [expr {$y_in - 2.0}] [expr {$y_in + 2.0}]] {
    wire m2 0.3 $y 3.0 $y
    via1 1.0 $y
}

# ------------------------------------------------------------------------------
# supply rails
# ------------------------------------------------------------------------------
# vss: bottom rail with substrate taps, left edge, and the top row's bottom
# rails. The bottom row's leaves reach the rail through metal1 plates.

tap 0 0 $right $rail
rect m1 0 0 $rail [lindex $origin(bias) 1]
set row_y [lindex $origin(bias) 1]
tap 0 [expr {$row_y - 1.6}] $right [expr {$row_y - 0.4}]
rect m1 0 [expr {$row_y - 0.6}] $right [expr {$row_y + 0.5}]
lassign [at rectifier 0.3 0.4] x0 y1
lassign [at rectifier [expr {$rectifier_right - 0.49}] 0.4] x1
rect m1 $x0 1.0 $x1 $y1
lassign [at ota 0.4 0.5] x0 y1
lassign [at ota 49.6 0.5] x1
rect m1 $x0 1.0 $x1 $y1

# vdd: top rail, the followers' top, the right edge, and on to the OTA's
# n-well tap and the rectifier's drain strap
rect m1 0 [expr {$top - $rail}] $right $top
lassign [at followers $followers_left $followers_top] x0 y0
lassign [at followers $followers_right $followers_top] x1
foreach x [list $x0 [expr {$x1 - 3.0}]] {
    rect m1 $x [expr {$y0 - 1.0}] [expr {$x + 3.0}] $top
}
# The OTA's rail is reached from above, because its Miller zero stack sits
# on metal2 beside the rail's right end.
set x_edge [expr {$right - 1.0}]
lassign [at ota 48.5 32.8] x_tap y_tap
set y_jog [expr {$y_tap + 1.7}]
wire m2 $x_edge $y_jog $x_edge [expr {$top - 1.0}]
via1 $x_edge [expr {$top - 1.0}]
wire m2 $x_tap $y_tap $x_tap $y_jog
wire m2 $x_tap $y_jog $x_edge $y_jog
via1 $x_tap $y_tap
lassign [at rectifier 37.0 30.65] x_strap y_strap
set x_tap [lindex [at ota 0.65 0] 0]
wire m2 $x_strap $y_strap $x_tap $y_strap
via1 $x_tap $y_strap

# ------------------------------------------------------------------------------
# power straps
# ------------------------------------------------------------------------------
# vss on the left edge and vdd on the right, full height on metal4, clear of
# the channel tracks and the MIM plates. Every rail is reached from a tab
# beside its strap and never from under it, because lef write -hide ends a
# pin at the first via on its layer. The macro is widened by the vdd strap,
# which keeps it 8.7 um from OUTN and 11 um from the end of VDC's track.

array set strap_x [list \
    vss [list 0.0 $strap_width] \
    vdd [list [expr {$right - $strap_width}] $right]]

# metal4 tab out of a strap, with a via stack down to metal1 or metal2
proc tab {net x y {bottom m1}} {
    global strap_x
    lassign $strap_x($net) x0 x1
    if {$bottom eq "m1"} {
        square m1   $x $y 0.6
        square via1 $x $y 0.4
    }
    square m2   $x $y 0.6
    square via2 $x $y 0.4
    square m3   $x $y 0.6
    square via3 $x $y 0.4
    if {$x > $x1} {
        rect m4 $x1 [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    } else {
        rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] $x0 [expr {$y + 0.6}]
    }
}

foreach net {vss vdd} {
    lassign $strap_x($net) x0 x1
    rect m4 $x0 0 $x1 $top
}

# vss tabs: bottom corner, the left-edge strip, the top row's rail
set x_stack [expr {$strap_width + 1.4}]
foreach y {2.6 20.0 35.0} {
    rect m1 $rail [expr {$y - 0.6}] [expr {$x_stack + 0.6}] [expr {$y + 0.6}]
    tab vss $x_stack $y
}
tab vss $x_stack [expr {$row_y - 0.05}]

# vdd tabs: top rail and the metal2 feed down the right edge
set x_stack [expr {$right - $strap_width - 1.4}]
tab vdd $x_stack [expr {$top - 1.0}]
tab vdd $x_stack $y_jog m2

# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------
# en, ibias, outp and outn leave the top row straight up to the top edge,
# and wide leaves the rectifier straight down to the bottom edge.

proc pin {name layer x0 y0 x1 y1 class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
    port class $class
    port use $use
}

array set pins [list \
    vdd [list m4 [lindex $strap_x(vdd) 0] 0 [lindex $strap_x(vdd) 1] $top inout power] \
    vss [list m4 [lindex $strap_x(vss) 0] 0 [lindex $strap_x(vss) 1] $top inout ground] \
    in  [list m2 0 [expr {$y_in - 0.3}] 0.6 [expr {$y_in + 0.3}] input analog]]

foreach {leaf pad net class use} [list \
        bias      $bias_pad(en)        en    input  signal \
        bias      $bias_pad(ibias)     ibias input  analog \
        followers $followers_pad(outp) outp  output analog \
        followers $followers_pad(outn) outn  output analog] {
    lassign [at $leaf [expr {$pad + 0.5}] $top_edge($leaf)] x y
    wire m2 $x [expr {$y - 0.5}] $x [expr {$top - 0.3}]
    set pins($net) [list m2 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top $class $use]
}

lassign $wide_pad x0 y0 x1 y1
lassign [at rectifier [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] x y
wire m2 $x $y $x 0.3
set pins(wide) [list m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 input signal]

foreach net {vdd vss en wide ibias in outp outn} {
    pin $net {*}$pins($net)
}

save peaksense
gds write peaksense.gds
lef write peaksense -hide
quit -noprompt
