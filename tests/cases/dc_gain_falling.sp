dc gain measurement, inverting amplifier
* ------------------------------------------------------------------------------
* dc_gain_falling.sp  linear amplifier of gain -1000 around 0.4 V
* ------------------------------------------------------------------------------
* Expected: no gain_db printed.

vinp  inp 0 0.4
bout  out 0 v = 1.0 + (-1000) * (v(inp) - 0.4)
rout  out 0 1k

.control
set num_threads=1
dc vinp 0.397 0.403 1u
let excess = v(out) - 1.0
.endc
.include benches/measure/dc_gain.inc
.control
print input_at slope_at
print gain_db
.endc
.end
