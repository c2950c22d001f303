# ------------------------------------------------------------------------------
# common.tcl  drawing procedures shared by the bias and OTA scripts
# ------------------------------------------------------------------------------

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {size 0.32}} {
    set r [expr {$size / 2.0}]
    rect $layer [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
}

# Centre of source/drain column k of a device at x, counted from the left.
# Column k + 0.5 is the centre of finger k.
proc column {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# A kit transistor with the centre of its diffusion at x y. A gate contact row
# on one side only moves the diffusion off the cell's origin, by 0.18 um on a
# pfet and 0.155 um on an nfet, so the origin is moved back by as much.
proc device {name type x y args} {
    set options [dict merge {topc 1 botc 1} $args]
    set offset [expr {[string match p* $type] ? 0.18 : 0.155}]
    set y [expr {$y + $offset * ([dict get $options topc] - [dict get $options botc])}]
    place $name $type $x $y {*}$args
}

# any kit device with its cell origin at x y
proc place {name type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}
