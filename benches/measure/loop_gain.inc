* ------------------------------------------------------------------------------
* loop_gain.inc  loop gain from voltage and current injection
* ------------------------------------------------------------------------------
* Reads gain_voltage and gain_current, -vy/vx and -iy/ix of the two injection
* runs, in the current AC plot. Sets gain_loop, f_unity (its first fall
* through 0 dB) and pm_deg.

.control
let gain_loop = (gain_voltage * gain_current - 1) / (gain_voltage + gain_current + 2)
let gain_loop_db = db(gain_loop)
let gain_loop_phase = 180 / pi * cph(gain_loop)
meas ac f_unity when gain_loop_db = 0 fall = 1
meas ac phase_unity find gain_loop_phase at = f_unity
let pm_deg = 180 + phase_unity
.endc
