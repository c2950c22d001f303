ripple measurement, known tones
* ------------------------------------------------------------------------------
* ripple_known.sp  20 mV on a supply, 0.2 mV at the output
* ------------------------------------------------------------------------------
* Expected: reference_ripple 20 mV, signal_ripple 0.2 mV, rejection_db 40. The
* output also carries a 100 MHz tone, a phase shift and a settling tail of
* 2 mV with a 1 us time constant, none of which is at the ripple frequency.

vsup  sup 0 sin(1.8 0.02 5meg)
vout  tone 0 sin(0.4 0.005 100meg)
bout  out 0 v = v(tone) + 0.2m * sin(2 * pi * 5meg * time + 1.0) + 2m * exp(-time / 1u)
rsup  sup 0 1k

.control
set num_threads=1
tran 50p 3u 0 50p
let signal = v(out)
let reference = v(sup)
let ripple_freq = 5meg
let window_from = 2u
let window_to = 3u
.endc
.include benches/measure/ripple.inc
.control
print reference_ripple signal_ripple rejection_db
.endc
.end
