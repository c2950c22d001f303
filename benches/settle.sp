peaksense settle bench
* ------------------------------------------------------------------------------
* settle.sp  6 dB amplitude steps at a 100 MHz carrier
* ------------------------------------------------------------------------------

.include spice/peaksense.spice
.include benches/harness.sp

* RF source: 200 mV, up to 400 mV at 300 ns, back at 1.3 us, 5 ns ramps
.param gain = 1.09
.param t_up = 300n
.param t_down = 1.3u
venv  env 0 pwl(0 0.2 {t_up} 0.2 {t_up+5n} 0.4 {t_down} 0.4 {t_down+5n} 0.2)
brf   rf 0 v = {gain} * v(env) * sin(2 * pi * {freq} * time)
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ic v(xdut.s1)=0.1 v(xdut.s2)=0.1 v(xdut.vo)=0.7

.control
set num_threads=1
save outp outn
tran 50p 7.3u 0 50p
let vdiff = v(outp) - v(outn)

* final values: the last 100 ns of each level
meas tran high avg vdiff from=1.2u to=1.3u
meas tran low avg vdiff from=7.2u to=7.3u

* settling time: the last sample outside 1% of the final value
let up_window = (time gt 300n) * (time lt 1.3u)
let down_window = (time gt 1.3u)
let up_out = abs(vdiff - high) gt 0.01 * high
let down_out = abs(vdiff - low) gt 0.01 * low
let rise_ns = 1e9 * (vecmax(time * up_window * up_out) - 300n)
let fall_ns = 1e9 * (vecmax(time * down_window * down_out) - 1.3u)
print high low
print rise_ns fall_ns
.endc
.end
