# ------------------------------------------------------------------------------
# ota.tcl  two-stage loop amplifier layout
# ------------------------------------------------------------------------------

# Start from an empty cell, because load reads an ota.mag left by an earlier run.
file delete -force ota.mag
drc off
load ota

# Magic runs from build/layout, so the shared procedures are found beside
# this script rather than in the working folder.
source [file join [file dirname [info script]] common.tcl]

# Sources (even columns) dropped to a rail from y1 to y2, drains (odd columns)
# onto the metal2 track.
proc fingers {x nf l y1 y2 track} {
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            set x_column [column $x $nf $l $k]
            rect metal1 [expr {$x_column - 0.115}] $y1 [expr {$x_column + 0.115}] $y2
        } else {
            via via1 [column $x $nf $l $k] $track
        }
    }
}

# tap row under a metal1 rail
proc tap {diffusion contact x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.17}] [expr {$x2 - 0.1}] [expr {$y2 - 0.17}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
}

# ------------------------------------------------------------------------------
# rails and well
# ------------------------------------------------------------------------------

# The input pair has a well of its own on the filtered supply, so that vdd
# ripple cannot move its threshold, with its tap row under the vdd rail. The
# tail and load well stays on vdd.

rect nwell 0 12.0 50.0 18.2
rect nwell 4.2 19.5 43.8 32.0
tap psubdiff psubdiffcont 0.3 0.0 49.7 0.8
tap nsubdiff nsubdiffcont 0.3 12.5 49.7 13.3
tap nsubdiff nsubdiffcont 4.4 31.0 43.6 31.8
rect metal1 0.3 32.4 49.7 33.2
rect metal1 0.3 12.5 1.0 33.2

# ------------------------------------------------------------------------------
# input pair: dummy A B B A A B B A dummy, A = MIN1, B = MIN2
# ------------------------------------------------------------------------------
# Diffusion from 20 to 30 um. A fingers take their gate contact above (inn),
# B fingers below (inp), so each gate line is one metal1 strap.

set tail_track   21.4
set stage_track  25.0
set mirror_track 28.6

foreach role {D A B B A A B B A D} i {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {8.0 + 3.5 * $i}]
    set source [column $x 1 2.5 0]
    set drain [column $x 1 2.5 1]
    switch $role {
        D {
            device pair_dummy$i pfet_01v8_lvt $x 25.0 w 10 l 2.5 nf 1 guard 0 topc 1 botc 0
            rect metal1 [expr {$source - 0.115}] 29.9 [expr {$drain + 0.115}] 31.3
        }
        A {
            device min1_$i pfet_01v8_lvt $x 25.0 w 10 l 2.5 nf 1 guard 0 topc 1 botc 0
            via via1 $source $tail_track
            via via1 $drain $mirror_track
        }
        B {
            device min2_$i pfet_01v8_lvt $x 25.0 w 10 l 2.5 nf 1 guard 0 topc 0 botc 1
            via via1 $source $tail_track
            via via1 $drain $stage_track
        }
    }
}

rect metal1 [expr {11.5 - 1.23}] 30.205 [expr {36.0 + 1.23}] 30.6
rect metal1 [expr {15.0 - 1.23}] 19.4 [expr {32.5 + 1.23}] 19.795
foreach y [list $tail_track $stage_track $mirror_track] {
    rect metal2 9.9 [expr {$y - 0.4}] 37.6 [expr {$y + 0.4}]
}

# ------------------------------------------------------------------------------
# tail MTAIL and second-stage load MOUTL
# ------------------------------------------------------------------------------
# Diffusion from 13.7 to 17.7 um, 1.3 um of well spacing below the pair.

device mtail pfet_01v8 10.5 15.7 w 4 l 2 nf 8 guard 0 topc 1 botc 0
device moutl pfet_01v8 35.0 15.7 w 4 l 2 nf 12 guard 0 topc 1 botc 0
fingers 10.5 8 2 13.2 13.8 15.8
fingers 35.0 12 2 13.2 13.8 15.8

rect metal1 [expr {[column 10.5 8 2 0.5] - 0.98}] 17.905 [expr {[column 35.0 12 2 11.5] + 0.98}] 18.3
rect metal2 1.1 15.4 19.9 16.2
rect metal2 21.0 15.4 49.0 16.2

# ------------------------------------------------------------------------------
# mirror load (dummy A B B A dummy, A = MLOADD, B = MLOAD) and second stage MOUT
# ------------------------------------------------------------------------------
# Load diffusion from 2 to 10 um. Every load gate is on one strap above, which
# the MLOADD drains reach on metal1.

foreach role {D A B B A D} j {0 1 2 3 4 5} {
    set x [expr {5.0 + 5.0 * $j}]
    set source [column $x 1 4 0]
    set drain [column $x 1 4 1]
    switch $role {
        D {
            device load_dummy$j nfet_01v8 $x 6.0 w 8 l 4 nf 1 guard 0 topc 0 botc 1
            rect metal1 [expr {$source - 0.115}] 0.7 [expr {$drain + 0.115}] 2.1
        }
        A {
            device mloadd_$j nfet_01v8 $x 6.0 w 8 l 4 nf 1 guard 0 topc 1 botc 0
            rect metal1 [expr {$source - 0.115}] 0.7 [expr {$source + 0.115}] 2.1
            rect metal1 [expr {$drain - 0.115}] 9.9 [expr {$drain + 0.115}] 10.435
            via via1 $drain 5.4
        }
        B {
            device mload_$j nfet_01v8 $x 6.0 w 8 l 4 nf 1 guard 0 topc 1 botc 0
            rect metal1 [expr {$source - 0.115}] 0.7 [expr {$source + 0.115}] 2.1
            via via1 $drain 8.3
        }
    }
}
rect metal1 [expr {10.0 - 1.98}] 10.16 [expr {[column 25.0 1 4 1] + 0.115}] 10.6

device mout nfet_01v8 41.0 6.0 w 4 l 2 nf 6 guard 0 topc 1 botc 0
fingers 41.0 6 2 0.7 4.1 5.4
rect metal1 [expr {[column 41.0 6 2 0.5] - 0.98}] 8.16 [expr {[column 41.0 6 2 5.5] + 0.98}] 8.435
via via1 41.0 8.32

rect metal2 2.5 5.0 32.5 5.8
rect metal2 2.5 8.0 53.3 8.6
rect metal2 33.9 5.0 48.2 5.8

# ------------------------------------------------------------------------------
# Miller compensation RZ and CC
# ------------------------------------------------------------------------------
# The zero stack's metal3 keeps 1.34 um from the MIM cap (capm.11).

device rz res_high_po_0p35 53.0 20.3 l 22 guard 0
device cc cap_mim_m3_1 68.0 21.0 w 22 l 22
via via1 53.0 8.3

via via1 53.0 32.9
rect metal2 52.8 32.6 54.8 33.2
via via2 54.5 32.9 0.4
rect metal3 54.2 32.6 54.8 33.9
via via3 54.5 33.5 0.4
rect metal4 54.2 31.0 60.0 33.9

# ------------------------------------------------------------------------------
# metal3 risers: tail, mirror, stage, out
# ------------------------------------------------------------------------------

foreach {x y1 y2} {15.3 15.8 21.4  18.0 5.4 28.6  23.8 8.3 25.0  47.0 5.4 15.8} {
    rect metal3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    via via2 $x $y1 0.4
    via via2 $x $y2 0.4
}
rect metal3 46.7 10.5 60.0 11.5

# ------------------------------------------------------------------------------
# pair well riser to the top edge
# ------------------------------------------------------------------------------

via via1 42.8 31.4
rect metal2 42.5 31.1 43.1 31.7
via via2 42.8 31.4 0.4
rect metal3 42.5 31.1 43.1 33.5

# ------------------------------------------------------------------------------
# ports and probed nets
# ------------------------------------------------------------------------------

foreach {name layer x1 y1 x2 y2 port} {
    vdd    metal1  2.0  32.6   3.0  33.0   1
    vss    metal1  2.0   0.2   3.0   0.6   1
    inp    metal1 20.0  19.45 21.0  19.75  1
    inn    metal1 20.0  30.25 21.0  30.55  1
    out    metal3 46.7  12.0  47.3  13.0   1
    pbias  metal1 20.0  17.95 21.0  18.25  1
    well   metal3 42.5  32.9  43.1  33.5   1
    tail   metal2  5.0  15.5   6.0  16.1   0
    mirror metal2  5.0   5.1   6.0   5.7   0
    stage  metal2  5.0   8.1   6.0   8.5   0
    zero   metal4 55.0  33.0  56.0  33.5   0
} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} {
        port make
    }
}

save ota
writeall force
gds write ota.gds
quit -noprompt
