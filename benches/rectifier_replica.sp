peaksense rectifier replica bench
* ------------------------------------------------------------------------------
* rectifier_replica.sp  replica balance against the rectifier at DC
* ------------------------------------------------------------------------------

vsup  vdd 0 {vdd}

* bias diodes, each fed 2 uA as in the bias cell
inb   vdd nbias 2u
xmnb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ivb   vdd vb 2u
xmvb  vb vb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* rectifier in its normal mode, with OTA input loads on both hold nodes
xdut  vdd 0 in vo s1 s2 nbias 0 rectifier
cs1   s1 0 20f
cs2   s2 0 20f

* DC-equivalent input: the gate level at which M1 carries the mean current
* of a tone of amplitude amp, VB + A - n*UT*ln(sqrt(2*pi*A/(n*UT))) with
* n*UT = 35 mV. A first operating point finds VB.
.param vin0  = 0.5
.param shift = {amp - 0.0175 * ln(6.2832 * amp / 0.035)}
vin   src 0 {vin0}
rsrc  src in 50
vvo   vo 0 0
vsh   shift 0 {shift}
vamp  amplitude 0 {amp}

.control
set num_threads=1
op
let vin_new = v(vb) + v(shift)
alterparam vin0 = $&vin_new
reset

* vo sweep: s2 follows vo, s1 stays at its hold level
save s1 s2 vb amplitude
dc vvo 0 1.8 0.1m
let balance = v(s1) - v(s2)
let vb_level = v(vb)[0]
let amp_level = v(amplitude)[0]
.endc
.include benches/measure/balance.inc
.control
let vb_mv = 1000 * vb_level
let s1_mv = 1000 * v(s1)[0]
print vb_mv s1_mv
print cancel_error_pct
.endc
.end
