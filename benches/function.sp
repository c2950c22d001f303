peaksense function bench
* ------------------------------------------------------------------------------
* function.sp  detection at fhigh and flow, supply current
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 50 ohm behind the 2 pF coupling capacitor
* The coupling capacitor and the pin load divide the tone, so each carrier
* gets a gain that puts the pin amplitude within 2% of amp.
.param hfon = 1
.param ghf  = {1.075 + 0.0145*fhigh/1e9}
.param glf  = 1.09
vhf   rf1 0 sin(0 {amp*ghf*hfon} {fhigh})
vlf   rf2 rf1 sin(0 {amp*glf*(1-hfon)} {flow})
rsrc  rf2 rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* start near steady state
.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

.control
set num_threads=1
save in outp outn vsup#branch

* fhigh
tran 2p 400n 0 2p
meas tran idd avg i(vsup) from=300n to=400n
let idd_ua = -idd * 1e6 + 2
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
print amp_pin out_avg
print error_pct
print idd_ua
set high_run = $curplot

* flow
alterparam hfon = 0
reset
tran 20p 400n 0 20p
let pin = v(in)
let detected = v(outp) - v(outn)
let window_from = 300n
let window_to = 400n
.endc
.include benches/measure/amplitude.inc
.control
print amp_pin out_avg
print error_pct
let hf_lf_pct = {$high_run}.error_pct - error_pct
print hf_lf_pct
.endc
.end
