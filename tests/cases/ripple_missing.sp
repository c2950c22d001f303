ripple measurement, no signal
* ------------------------------------------------------------------------------
* ripple_missing.sp  reference only, so no rejection can be read
* ------------------------------------------------------------------------------

vsup  sup 0 sin(1.8 0.02 1meg)
rsup  sup 0 1k

.control
set num_threads=1
tran 1n 3u 0 1n
let reference = v(sup)
let ripple_freq = 1meg
let window_from = 1u
let window_to = 3u
.endc
.include benches/measure/ripple.inc
.control
print rejection_db
.endc
.end
