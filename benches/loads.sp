* ------------------------------------------------------------------------------
* loads.sp  ADC sampling load on each output
* ------------------------------------------------------------------------------

* kit switch, held on, and 0.5 pF MIM
xswp  outp vdd sampp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn  outn vdd sampn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp  sampp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcsn  sampn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
