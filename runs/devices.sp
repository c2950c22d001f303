peaksense OTA pair candidates
* ------------------------------------------------------------------------------
* devices.sp  VSG of the OTA pair candidates at 4 uA
* ------------------------------------------------------------------------------

* One device each, 4 uA forced into the source, gate at a typical S of 0.35 V,
* drain 0.5 V below the source, n-well on vdd as in the OTA.
vsup  vdd 0 {vdd}
vgate gate 0 0.35

isrc1 0 s1 4u
edr1  d1 0 s1 0 1
vdr1  d1 dr1 0.5
xreg  dr1 gate s1 vdd sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=22.9 ps=25.8

isrc2 0 s2 4u
edr2  d2 0 s2 0 1
vdr2  d2 dr2 0.5
xlvt  dr2 gate s2 vdd sky130_fd_pr__pfet_01v8_lvt l=2.5 w=40 nf=4 ad=5.8 as=8.7 pd=44.6 ps=46.9

.control
set num_threads=1
op
let vsg_pfet_01v8 = v(s1) - v(gate)
let vsg_pfet_01v8_lvt = v(s2) - v(gate)
print vsg_pfet_01v8 vsg_pfet_01v8_lvt
.endc
.end
