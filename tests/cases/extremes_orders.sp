extremes measurement, three values in two orders
* ------------------------------------------------------------------------------
* extremes_orders.sp  the same values rising and falling
* ------------------------------------------------------------------------------
* Expected both times: highest 5.5, lowest -1.5, spread 7.

vdummy  a 0 0
rdummy  a 0 1k

.control
set num_threads=1
op
compose values values (-1.5) (5.5) (2)
.endc
.include benches/measure/extremes.inc
.control
let first_spread = spread
let first_highest = highest
let first_lowest = lowest
compose values values (5.5) (-1.5) (2)
.endc
.include benches/measure/extremes.inc
.control
print first_highest first_lowest first_spread
print highest lowest spread
.endc
.end
