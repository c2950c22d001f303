amplitude measurement, no output vector
* ------------------------------------------------------------------------------
* amplitude_missing.sp  detected is never set, so no error_pct may appear
* ------------------------------------------------------------------------------

vpin  pin 0 sin(0.6 0.4 100meg)
rpin  pin 0 1k

.control
set num_threads=1
tran 10p 200n 0 10p
let pin = v(pin)
let window_from = 100n
let window_to = 200n
.endc
.include benches/measure/amplitude.inc
.control
print error_pct
.endc
.end
