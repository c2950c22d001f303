balance measurement, no crossing
* ------------------------------------------------------------------------------
* balance_missing.sp  s1 above every level that s2 reaches
* ------------------------------------------------------------------------------
* Expected: no cancel_error_pct printed.

vvo  vo 0 0
e2   s2 0 vo 0 1
vs1  s1 0 1.5

.control
set num_threads=1
dc vvo 0 1.0 1m
let balance = v(s1) - v(s2)
let vb_level = 0.6
let amp_level = 0.4
.endc
.include benches/measure/balance.inc
.control
print cancel_error_pct
.endc
.end
