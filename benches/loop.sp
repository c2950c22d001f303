peaksense loop bench
* ------------------------------------------------------------------------------
* loop.sp  rectifier loop gain by injection at VO
* ------------------------------------------------------------------------------

.include spice/peaksense.spice

vsup  vdd 0 {vdd}
iref  0 ibias 2u
rref  ibias 0 100meg
ven   en_src 0 {vdd}
ren   en_src en 1k

* range mode: low, the normal mode, unless a row sets wide = 1
.param wide = 0
vwide  wide 0 {wide*vdd}

* The detector is built from its leaves as in the top level, with a series
* source between the OTA output and the replica gate, and a current source
* into the replica side. The loop gain comes from both injections, because
* the OTA's output impedance is not small against the gates it drives.
* The bias cell's input tap stays on its own node, so R_in carries no DC and
* VB and the follower input sit where a coupled tone leaves them.
xbias  vdd 0 en ibias tap vb vdc nbias pbias bias
xrect  vdd 0 in vx s1 s2 nbias wide rectifier
xota   vdd 0 s1 s2 vo pbias quiet ota
xfol   vdd 0 vx vdc outp outn nbias quiet followers

* Top-level wiring of the macro on the loop's nodes, rounded up. The leaves
* bring their own. The macro's extraction (signoff run signoff/macro.toml,
* commit d61653c) holds 15.9, 4.5 and 5.5 fF on VO, S1 and S2 beyond the
* leaves' extractions.
cwire_vo vx 0 16f
cwire_s1 s1 0 5f
cwire_s2 s2 0 6f
vinj   vx vo dc 0 ac {vac}
iinj   0 vx dc 0 ac {iac}

.include benches/loads.sp

* DC-equivalent input: M1's gate at the level that the law gives for a tone
* of amplitude amp, m UT ln I0(A (1 - n k) / (m UT)) above the pin's mean,
* with ln I0(x) = x - ln(2 pi x)/2 + ln(1 + 1/(8x) + 9/(128x^2) + 225/(3072x^3)),
* within 0.21 mV of the exact level for A of 100 mV and more. UT follows the
* corner's temperature. m, n and k are the model's fits at tt and 400 mV
* (the model_fits bench), which move by a few % over the corners: 1 % of m
* moves the level by about 0.6 mV. A first operating point finds VB.
.param rs    = 1e12
.param vac   = 1
.param iac   = 0
.param vin0  = 0.5
.param gate_slope   = 1.56
.param source_slope = 1.20
.param feedthrough  = 0.026
.func lni0(x) {x - 0.5*ln(2*pi*x) + ln(1 + 1/(8*x) + 9/(128*x*x) + 225/(3072*x*x*x))}
.func mut() {gate_slope*8.617333e-5*(temper+273.15)}
bshift shift 0 v = mut()*lni0(amp*(1 - source_slope*feedthrough)/mut())
vin   rfx 0 {vin0}
rsrc  rfx in {rs}

.control
set num_threads=1
op
let vin_new = v(vb) + v(shift)
alterparam vin0 = $&vin_new
alterparam rs = 50
reset

* operating point and headroom, each margin over its saturation need
op
let vgs_m1 = v(in) - v(s1)
let vgs_m2 = v(vx) - v(s2)
let vgs_vb = v(vb)
let vsg_pair = v(xota.tail) - v(s2)
let vgs_second = v(xota.stage)
let vgs_load = v(xota.mirror)
let vgs_follower = v(vdc) - v(outn)
let margin_tails = min(v(s1), v(s2)) - 0.2
let margin_ota_tail = v(vdd) - v(xota.tail) - 0.15
let margin_pair_stage = v(xota.tail) - v(xota.stage) - 0.1
let margin_pair_mirror = v(xota.tail) - v(xota.mirror) - 0.1
let margin_load = v(xota.stage) - 0.1
let margin_follower_tails = min(v(outp), v(outn)) - 0.15
let margin_drains = v(vdd) - v(vo) - 0.3
let margin_followers = min(v(xfol.drainp) - v(outp), v(xfol.drainn) - v(outn)) - 0.1
let margin_cascodes = v(vdd) - max(v(xfol.drainp), v(xfol.drainn)) - 0.1
print vgs_m1 vgs_m2 vgs_vb vsg_pair vgs_second vgs_load vgs_follower
print margin_tails margin_ota_tail margin_pair_stage margin_pair_mirror margin_load margin_follower_tails margin_drains margin_followers margin_cascodes
compose values values ($&margin_tails) ($&margin_ota_tail) ($&margin_pair_stage) ($&margin_pair_mirror) ($&margin_load) ($&margin_follower_tails) ($&margin_drains) ($&margin_followers) ($&margin_cascodes)
.endc
.include benches/measure/extremes.inc
.control
let headroom_mv = 1000 * lowest
print headroom_mv

* voltage injection, then current injection
ac dec 20 10 1g
let gain_voltage = -v(vo) / v(vx)
let ota_gain = v(vo) / (v(s1) - v(s2))
let ota_gain_db = db(ota_gain[0])
print ota_gain_db
set voltage_run = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 10 1g
let gain_current = i(vinj) / (1 - i(vinj))
let gain_voltage = {$voltage_run}.gain_voltage
.endc
.include benches/measure/loop_gain.inc
.control
print f_unity pm_deg
.endc
.end
