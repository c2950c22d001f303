settling measurement, no signal vector
* ------------------------------------------------------------------------------
* settling_missing.sp  signal is never set, so no settle_time may appear
* ------------------------------------------------------------------------------

vsig  sig 0 0.4
rsig  sig 0 1k

.control
set num_threads=1
tran 1n 1u 0 1n
let step_time = 100n
let end_time = 1u
let average_time = 100n
.endc
.include benches/measure/settling.inc
.control
print settle_time
.endc
.end
