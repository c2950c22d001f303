extremes measurement, no values
* ------------------------------------------------------------------------------
* extremes_missing.sp  values is never set, so no spread may appear
* ------------------------------------------------------------------------------

vdummy  a 0 0
rdummy  a 0 1k

.control
set num_threads=1
op
.endc
.include benches/measure/extremes.inc
.control
print spread
.endc
.end
