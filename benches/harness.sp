* ------------------------------------------------------------------------------
* harness.sp  supply, reference, enable, detector and loads
* ------------------------------------------------------------------------------

* supply
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 1

.include benches/detector.sp
