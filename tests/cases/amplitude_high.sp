amplitude measurement, output above the tone
* ------------------------------------------------------------------------------
* amplitude_high.sp  0.3 V tone on 0.2 V, output 0.33 V
* ------------------------------------------------------------------------------
* Expected: amp_pin 0.3, error_pct +10.

vpin  pin 0 sin(0.2 0.3 2.4g)
vout  out 0 0.33
rpin  pin 0 1k
rout  out 0 1k

.control
set num_threads=1
tran 1p 100n 0 1p
let pin = v(pin)
let detected = v(out)
let window_from = 50n
let window_to = 100n
.endc
.include benches/measure/amplitude.inc
.control
print amp_pin out_avg error_pct
.endc
.end
