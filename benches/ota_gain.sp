peaksense OTA gain bench
* ------------------------------------------------------------------------------
* ota_gain.sp  OTA alone, DC gain at its loop operating point
* ------------------------------------------------------------------------------

vsup   vdd 0 {vdd}

* pbias and VB diodes, 2 uA each, as in the bias cell
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ipbias pbias 0 2u
xvb    vb vb 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
ivb    0 vb 2u

* inn at the hold-node level, inp swept across it
vinn   inn 0 0.4
vinp   inp 0 0.4

* the pair's well on vdd, where the filtered supply sits in DC
xdut   vdd 0 inp inn out pbias vdd ota

* Loads on out as in the loop. The replica's source sits on the inn level, as
* S2 does, and the follower's source on a 2 uA sink. 15 fF stands for wiring.
xrep   vdd out inn 0 sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfol   vdd out fol fol sky130_fd_pr__nfet_01v8_lvt l=2 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
ifol   fol 0 2u
cout   out 0 15f

.control
set num_threads=1
save out vb
dc vinp 0.397 0.403 1u

* input at VO = VB + 400 mV, and the slope there
let excess = v(out) - v(vb) - 0.4
.endc
.include benches/measure/dc_gain.inc
.control
print gain_db
.endc
.end
