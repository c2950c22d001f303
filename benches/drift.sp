peaksense drift bench
* ------------------------------------------------------------------------------
* drift.sp  detected value from -40 to 85 C
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 50 ohm behind the 2 pF coupling capacitor
.param gain = {1.075 + 0.0145*freq/1e9}
vrf   rf 0 sin(0 {amp*gain} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

.control
set num_threads=1
save in outp outn

* The detected value is taken against the amplitude measured at the pin,
* so the coupling divider's own temperature drift is left out.
option temp = -40
tran 2p 400n 0 2p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
let detected_mv = 1000 * (out_avg - amp_pin)
print detected_mv
set cold = $&detected_mv

option temp = 27
tran 2p 400n 0 2p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
let detected_mv = 1000 * (out_avg - amp_pin)
print detected_mv
set room = $&detected_mv

option temp = 85
tran 2p 400n 0 2p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
let detected_mv = 1000 * (out_avg - amp_pin)
print detected_mv
compose values values ($cold) ($room) ($&detected_mv)
.endc
.include benches/measure/extremes.inc
.control
let drift_mv = spread
print drift_mv
.endc
.end
