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
meas tran pin_max max v(in) from=300n to=400n
meas tran pin_avg avg v(in) from=300n to=400n
let vdiff = v(outp) - v(outn)
meas tran out_avg avg vdiff from=300n to=400n
let amp_pin = pin_max - pin_avg
let error_pct = 100 * (out_avg - amp_pin) / amp_pin
print pin_avg amp_pin out_avg
print error_pct
.endc
.end
