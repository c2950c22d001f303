peaksense offset bench
* ------------------------------------------------------------------------------
* offset.sp  differential output offset, one mismatch sample
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 50 ohm behind the 2 pF coupling capacitor
* Mismatch is a DC property, so a 100 MHz carrier stands in for 2.4 GHz.
vrf   rf 0 sin(0 {amp*1.09} 100meg)
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

.control
set num_threads=1
save in outp outn
tran 20p 400n 0 20p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
let offset_mv = 1000 * (out_avg - amp_pin)
print offset_mv
.endc
.end
