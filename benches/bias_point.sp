peaksense bias cell operating point bench
* ------------------------------------------------------------------------------
* bias_point.sp  bias cell alone: VB and a rectifier tail current
* ------------------------------------------------------------------------------

* supply, enable through 1 k, 2 uA reference as in benches/harness.sp
vsup   vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 1k
iref   0 ibias 2u
rref   ibias 0 100meg

xdut   vdd 0 en ibias in vb vdc nbias pbias bias

* in reaches vb only through R_in
cin    in 0 15f

* nbias load: the rectifier tails, the first one measured, and the follower tails
vhold  hold 0 0.3
vdrain drain 0 0.3
xtail1 hold nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xtail2 drain nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xtailp drain nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtailn drain nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pbias load: the OTA's tail and second-stage load, drains held at 1 V
vpdrain pdrain 0 1.0
xptail pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpload pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

.control
set num_threads=1
save vb vhold#branch
op
let vb_mv = 1000 * v(vb)
let tail_ua = -1e6 * i(vhold)
print vb_mv tail_ua
.endc
.end
