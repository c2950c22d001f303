balance measurement, linear replica
* ------------------------------------------------------------------------------
* balance_linear.sp  s2 follows the sweep, s1 held at 1.05 V
* ------------------------------------------------------------------------------
* Expected: vo_balance 1.05, cancel_error_pct 100 * (1.05 - 0.6 - 0.4) / 0.4
* = 12.5.

vvo  vo 0 0
e2   s2 0 vo 0 1
vs1  s1 0 1.05

.control
set num_threads=1
dc vvo 0 1.8 1m
let balance = v(s1) - v(s2)
let vb_level = 0.6
let amp_level = 0.4
.endc
.include benches/measure/balance.inc
.control
print vo_balance cancel_error_pct
.endc
.end
