* ------------------------------------------------------------------------------
* extremes.inc  highest, lowest and spread of a vector
* ------------------------------------------------------------------------------
* Reads values; sets highest, lowest and spread.

.control
let highest = vecmax(values)
let lowest = vecmin(values)
let spread = highest - lowest
.endc
