loop gain measurement, no current injection run
* ------------------------------------------------------------------------------
* loop_gain_missing.sp  gain_current is never set, so no pm_deg may appear
* ------------------------------------------------------------------------------
* The same loop as loop_gain_two_pole.sp, with the current injection run's
* result left out.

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
let gain_voltage = {$voltage_run}.gain_voltage
.endc
.include benches/measure/loop_gain.inc
.control
print f_unity pm_deg
.endc
.end
