peaksense DC-coupled detect bench
* ------------------------------------------------------------------------------
* detect_dc.sp  detection error with a DC-coupled input
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 50 ohm straight into the pin
* A first operating point with the source open finds VB; the source DC is
* then set dcshift away from it, as a receiver stage with its own bias would.
.param rs   = 1e12
.param vdc0 = 0.5
vrf   rf 0 dc {vdc0} sin({vdc0} {amp*1.01} {freq})
rsrc  rf in {rs}
vsh   shift 0 {dcshift}

* start near steady state
.ic v(xdut.s1)={amp-0.1+dcshift} v(xdut.s2)={amp-0.1+dcshift} v(xdut.vo)={amp+0.5+dcshift}

.control
set num_threads=1
op
let vdc_new = v(xdut.vb) + v(shift)
print vdc_new
alterparam vdc0 = $&vdc_new
alterparam rs = 50
reset

save in outp outn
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
.endc
.end
