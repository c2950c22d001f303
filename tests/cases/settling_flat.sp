settling measurement, no step
* ------------------------------------------------------------------------------
* settling_flat.sp  a signal that never leaves the band
* ------------------------------------------------------------------------------
* Expected: settle_time negative (-100 ns), which no max limit accepts.

vsig  sig 0 0.4
rsig  sig 0 1k

.control
set num_threads=1
tran 1n 1u 0 1n
let signal = v(sig)
let step_time = 100n
let end_time = 1u
let average_time = 100n
.endc
.include benches/measure/settling.inc
.control
print final_value settle_time
.endc
.end
