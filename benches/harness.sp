* ------------------------------------------------------------------------------
* harness.sp  supply, reference, enable and sampling loads
* ------------------------------------------------------------------------------

* supply and reference
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 1
iref  0 ibias 2u
rref  ibias 0 100meg

* enable through 1 k with a 1 ns edge
ven   en_src 0 pwl(0 {vdd} 1 {vdd})
ren   en_src en 1k

* detector
xdut  vdd 0 en ibias in outp outn peaksense

* ADC sampling load: kit switch and 0.5 pF MIM on each output
xswp  outp vdd sampp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn  outn vdd sampn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp  sampp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcsn  sampn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
