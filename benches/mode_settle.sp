peaksense mode settle bench
* ------------------------------------------------------------------------------
* mode_settle.sp  range mode toggled each way under a tone
* ------------------------------------------------------------------------------

.include spice/peaksense.spice

vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 1
iref  0 ibias 2u
rref  ibias 0 100meg
ven   en_src 0 {vdd}
ren   en_src en 1k

* wide rises at 1.5 us and falls at 3 us, through 1 k with 1 ns edges
vwide wide_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
rwide wide_src wide 1k

xdut  vdd 0 en wide ibias in outp outn peaksense

.include benches/loads.sp

* RF source
vrf   rf 0 sin(0 {amp*1.09} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ic v(xdut.s1)={amp-0.1} v(xdut.s2)={amp-0.1} v(xdut.vo)={amp+0.5}

.control
set num_threads=1
save in outp outn
tran 50p 4.5u 0 50p
let pin = v(in)
let detected = v(outp) - v(outn)

* The output is shifted so that its mean over the last 100 ns of each mode
* is the pin's amplitude there: the settling band of 1 % of the final value
* is then 1 % of A.

* wide on: settled against its last 100 ns
let window_from = 2.9u
let window_to = 3u
.endc
.include benches/measure/amplitude.inc
.control
let wide_error_pct = error_pct
let signal = detected - out_avg + amp_pin
let step_time = 1.5u
let end_time = 3u
let average_time = 100n
.endc
.include benches/measure/settling.inc
.control
let wide_on_ns = 1e9 * settle_time

* wide off
let window_from = 4.4u
let window_to = 4.5u
.endc
.include benches/measure/amplitude.inc
.control
let signal = detected - out_avg + amp_pin
let step_time = 3u
let end_time = 4.5u
.endc
.include benches/measure/settling.inc
.control
let wide_off_ns = 1e9 * settle_time
compose values values ($&wide_on_ns) ($&wide_off_ns)
.endc
.include benches/measure/extremes.inc
.control
let settle_ns = highest
print wide_error_pct error_pct
print wide_on_ns wide_off_ns settle_ns
.endc
.end
