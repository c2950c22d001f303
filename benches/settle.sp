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

* rise: settled against the last 100 ns at 400 mV
let signal = v(outp) - v(outn)
let step_time = 300n
let end_time = 1.3u
let average_time = 100n
.endc
.include benches/measure/settling.inc
.control
let rise_ns = 1e9 * settle_time

* fall: settled against the last 100 ns at 200 mV
let step_time = 1.3u
let end_time = 7.3u
.endc
.include benches/measure/settling.inc
.control
let fall_ns = 1e9 * settle_time
print rise_ns fall_ns
.endc
.end
