headroom measurement, no OTA pair
* ------------------------------------------------------------------------------
* headroom_missing.sp  pair_mirror is never set, so no headroom may appear
* ------------------------------------------------------------------------------

va  a 0 0.4
vt  t 0 1.0

.control
set num_threads=1
tran 1n 3u
let hold_a = v(a)
let hold_b = v(a)
let supply = v(t) + 0.5
let pair_tail = v(t)
let pair_stage = v(a)
let window_from = 1u
let window_to = 2u
.endc
.include benches/measure/headroom.inc
.control
print headroom_mv
.endc
.end
