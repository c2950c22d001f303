peaksense supply-rejection bench
* ------------------------------------------------------------------------------
* psrr.sp  supply ripple against the differential output
* ------------------------------------------------------------------------------

.include spice/peaksense.spice

* supply: 20 mV of ripple at fripple through the harness's 1 ohm
vsup  vdd_src 0 dc {vdd} sin({vdd} 20m {fripple})
rsup  vdd_src vdd 1
vfr   ripple_freq 0 {fripple}

.include benches/detector.sp

* Each follower sits in its own p-well and deep n-well, both tied to its
* output, so the only well junction left is the deep n-well's to the
* substrate. The extraction holds it as a fixed capacitance, so the kit's
* diode is added at the drawn area and perimeter, which the followers layout
* script writes. The sizes are parameters with no default, to avoid the
* diode's own 1 um2 and 1 um when the include is missing.
.include build/layout/followers_pocket.sp
xjp   0 outp sky130_fd_pr__model__parasitic__diode_ps2dn
+ area={pocket_area_outp} perim={pocket_perimeter_outp}
xjn   0 outn sky130_fd_pr__model__parasitic__diode_ps2dn
+ area={pocket_area_outn} perim={pocket_perimeter_outn}

* RF source: 400 mV at 100 MHz, 50 ohm behind the 2 pF coupling capacitor
.param gain = 1.09
vrf   rf 0 sin(0 {amp*gain} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* start near steady state
.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

* Settled by 1 us, then 2 us of whole ripple periods at 1 and 5 MHz. The
* junctions' series resistance, 900 pohm um2 over their area, is dropped,
* because it slows the run about tenfold and carries no current.
.control
set num_threads=1
save vdd outp outn ripple_freq
altermod xjp:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xjn:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 20p 3u 0 20p
let signal = v(outp) - v(outn)
let reference = v(vdd)
let ripple_freq = v(ripple_freq)[0]
let window_from = 1u
let window_to = 3u
.endc
.include benches/measure/ripple.inc
.control
print reference_ripple signal_ripple
print rejection_db
.endc
.end
