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

tran 2p 400n 0 2p
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
meas tran idd avg i(vsup) from=300n to=400n
let amp_hf = pin_max - pin_avg
let err_hf = 100 * (out_avg - amp_hf) / amp_hf
let idd_ua = -idd * 1e6 + 2
print amp_hf out_avg
print idd_ua

alterparam hfon = 0
reset
tran 20p 400n 0 20p
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
let amp_lf = pin_max - pin_avg
let err_lf = 100 * (out_avg - amp_lf) / amp_lf
print amp_lf out_avg

let error_pct = tran1.err_hf
print error_pct
let error_pct = err_lf
print error_pct
let hf_lf_pct = tran1.err_hf - err_lf
print hf_lf_pct
.endc
.end
