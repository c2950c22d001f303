amplitude measurement, known sine
* ------------------------------------------------------------------------------
* amplitude_sine.sp  0.4 V tone on 0.6 V, output 0.39 V with ripple
* ------------------------------------------------------------------------------
* Expected: amp_pin 0.4, out_avg 0.39, error_pct -2.5.

vpin  pin 0 sin(0.6 0.4 100meg)
vout  out 0 sin(0.39 0.005 100meg 0 0 90)
rpin  pin 0 1k
rout  out 0 1k

.control
set num_threads=1
tran 10p 400n 0 10p
let pin = v(pin)
let detected = v(out)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
print amp_pin out_avg error_pct
.endc
.end
