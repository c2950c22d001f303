settling measurement, exponential rise
* ------------------------------------------------------------------------------
* settling_rise.sp  0.2 V to 0.4 V at 100 ns, time constant 20 ns
* ------------------------------------------------------------------------------
* The 1% band is 4 mV, so the signal enters it 20 ns * ln(50) = 78.24 ns
* after the step. Expected: final_value 0.4, settle_time 78.24 ns.

bsig  sig 0 v = time < 100n ? 0.2 : 0.4 - 0.2 * exp(-(time - 100n) / 20n)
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
