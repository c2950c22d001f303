peaksense detect bench
* ------------------------------------------------------------------------------
* detect.sp  detection error at one carrier
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 50 ohm behind the 2 pF coupling capacitor
* The gain makes up for the coupling divider, which grows with frequency.
.param gain = {1.075 + 0.0145*freq/1e9}
vrf   rf 0 sin(0 {amp*gain} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* start near steady state
.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

.control
set num_threads=1
save in vdd outp outn xdut.s1 xdut.s2 xdut.xota.tail xdut.xota.stage xdut.xota.mirror
tran 2p 400n 0 2p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
print amp_pin out_avg
print error_pct

* headroom over the same window
let hold_a = v(xdut.s1)
let hold_b = v(xdut.s2)
let supply = v(vdd)
let pair_tail = v(xdut.xota.tail)
let pair_stage = v(xdut.xota.stage)
let pair_mirror = v(xdut.xota.mirror)
.endc
.include benches/measure/headroom.inc
.control
print margin_tails margin_ota_tail margin_pair_stage margin_pair_mirror
print headroom_mv
.endc
.end
