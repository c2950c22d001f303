* ------------------------------------------------------------------------------
* amplitude.inc  pin amplitude and detection error
* ------------------------------------------------------------------------------
* Reads pin, detected, window_from and window_to; sets amp_pin, out_avg and
* error_pct. The amplitude is the pin's positive peak above its own mean.

.control
meas tran amplitude_max max pin from=$&window_from to=$&window_to
meas tran amplitude_mean avg pin from=$&window_from to=$&window_to
meas tran out_avg avg detected from=$&window_from to=$&window_to
let amp_pin = amplitude_max - amplitude_mean
let error_pct = 100 * (out_avg - amp_pin) / amp_pin
.endc
