peaksense startup bench
* ------------------------------------------------------------------------------
* startup.sp  enable to settled output, VO started at each rail
* ------------------------------------------------------------------------------

.include spice/peaksense.spice

vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 1
iref  0 ibias 2u
rref  ibias 0 100meg

* enable rises at 100 ns through 1 k with a 1 ns edge
ven   en_src 0 pwl(0 0 100n 0 101n {vdd})
ren   en_src en 1k

* range mode through 1 k: low, the normal mode, unless a row sets wide = 1
.param wide = 0
vwide wide_src 0 {wide*vdd}
rwide wide_src wide 1k

xdut  vdd 0 en wide ibias in outp outn peaksense

.include benches/loads.sp

* RF source present before enable
vrf   rf 0 sin(0 {amp*1.09} {freq})
rsrc  rf rfs 50
xcc   rfs in sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* VO starts at a rail. The OTA's core output starts low, so its second stage
* stays off and cannot drag VO away from the rail before enable. The macro is
* extracted flat, where the OTA's inner net stage is named xota_stage.
.param vo_start = 0
.ic v(xdut.vo)={vo_start*vdd} v(xdut.xota_stage)=0

.control
set num_threads=1
save outp outn

* Each run settles against the mean of its last microsecond, counted from
* the enable edge.
tran 100p 14u 0 100p
let signal = v(outp) - v(outn)
let step_time = 100n
let end_time = 14u
let average_time = 1u
.endc
.include benches/measure/settling.inc
.control
let settle_us = 1e6 * settle_time
print final_value settle_us

alterparam vo_start = 1
reset
tran 100p 14u 0 100p
let signal = v(outp) - v(outn)
let step_time = 100n
let end_time = 14u
let average_time = 1u
.endc
.include benches/measure/settling.inc
.control
let settle_us = 1e6 * settle_time
print final_value settle_us
.endc
.end
