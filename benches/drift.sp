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
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
let detected = out_avg - pin_max + pin_avg
print detected

option temp = 27
tran 2p 400n 0 2p
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
let detected = out_avg - pin_max + pin_avg
print detected

option temp = 85
tran 2p 400n 0 2p
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
let detected = out_avg - pin_max + pin_avg
print detected

let highest = max(max(tran1.detected, tran2.detected), tran3.detected)
let lowest  = min(min(tran1.detected, tran2.detected), tran3.detected)
let drift_mv = 1000 * (highest - lowest)
print drift_mv
.endc
.end
