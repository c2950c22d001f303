* ------------------------------------------------------------------------------
* detector.sp  reference, enable, detector and loads
* ------------------------------------------------------------------------------

* reference
iref  0 ibias 2u
rref  ibias 0 100meg

* enable through 1 k with a 1 ns edge
ven   en_src 0 pwl(0 {vdd} 1 {vdd})
ren   en_src en 1k

* range mode through 1 k: low, the normal mode, unless a row sets wide = 1
.param wide = 0
vwide wide_src 0 {wide*vdd}
rwide wide_src wide 1k

* detector
xdut  vdd 0 en wide ibias in outp outn peaksense

* ADC sampling loads
.include benches/loads.sp
