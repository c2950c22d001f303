settling measurement, large early and small late excursion
* ------------------------------------------------------------------------------
* settling_late_small.sp  the later excursion sets the time
* ------------------------------------------------------------------------------
* 0.4 V final. A 50 mV excursion from 100 to 150 ns, then a 10 mV one from
* 300 to 320 ns. Expected: settle_time 220 ns, from the step at 100 ns.

vsig  sig 0 pwl(0 0.45 150n 0.45 150.1n 0.4 300n 0.4 300.1n 0.41 320n 0.41 320.1n 0.4)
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
