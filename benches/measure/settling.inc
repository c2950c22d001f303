* ------------------------------------------------------------------------------
* settling.inc  time to settle within 1% of the final value
* ------------------------------------------------------------------------------
* Reads signal, step_time, end_time and average_time; sets final_value, the
* mean over the last average_time before end_time, and settle_time, from
* step_time to the last sample outside 1% of final_value. A signal that never
* leaves the band gives a negative settle_time.

.control
let settling_from = end_time - average_time
meas tran final_value avg signal from=$&settling_from to=$&end_time
let settling_window = (time gt step_time) * (time lt end_time)
let settling_outside = abs(signal - final_value) gt 0.01 * abs(final_value)
let settle_time = vecmax(time * settling_window * settling_outside) - step_time
.endc
