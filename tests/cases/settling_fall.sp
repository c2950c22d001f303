settling measurement, exponential fall
* ------------------------------------------------------------------------------
* settling_fall.sp  0.4 V to 0.2 V at 100 ns, time constant 20 ns
* ------------------------------------------------------------------------------
* The 1% band is 2 mV, so the signal enters it 20 ns * ln(100) = 92.10 ns
* after the step. Expected: final_value 0.2, settle_time 92.10 ns.

bsig  sig 0 v = time < 100n ? 0.4 : 0.2 + 0.2 * exp(-(time - 100n) / 20n)
rsig  sig 0 1k

.control
set num_threads=1
tran 0.1n 1u 0 0.1n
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
