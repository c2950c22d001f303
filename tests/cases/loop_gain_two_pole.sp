loop gain measurement, known two-pole loop
* ------------------------------------------------------------------------------
* loop_gain_two_pole.sp  A0 = 2000, poles at 1 kHz and 1 MHz, Rs = Rl
* ------------------------------------------------------------------------------
* The loop drives its 100 kohm load from 100 kohm, so voltage injection alone
* reads high. The true loop gain is 1000 / ((1 + jf/1k)(1 + jf/1M)), which
* crosses 0 dB at 786.2 kHz with 51.90 degrees of phase margin.

* forward path from the injection point x to the loop's source
e1    p1 0 x 0 -2000
r1    p1 q1 1k
c1    q1 0 {1 / (6.2832 * 1k * 1k)}
e2    p2 0 q1 0 1
r2    p2 q2 1k
c2    q2 0 {1 / (6.2832 * 1k * 1meg)}
e3    src 0 q2 0 1
rsrc  src y 100k

* injection and load
.param vac = 1
.param iac = 0
vinj  x y dc 0 ac {vac}
iinj  0 x dc 0 ac {iac}
rload x 0 100k

.control
set num_threads=1
ac dec 50 10 100meg
let gain_voltage = -v(y) / v(x)
set voltage_run = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 50 10 100meg
let gain_current = i(vinj) / (1 - i(vinj))
let gain_voltage = {$voltage_run}.gain_voltage
.endc
.include benches/measure/loop_gain.inc
.control
print f_unity pm_deg
.endc
.end
