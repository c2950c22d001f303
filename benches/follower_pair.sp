peaksense follower pair bench
* ------------------------------------------------------------------------------
* follower_pair.sp  gate-source difference of the follower pair
* ------------------------------------------------------------------------------

vsup  vdd 0 {vdd}

* nbias diode, 2 uA as in the bias cell; the shunt gives the source a DC path
inb   vdd nbias 2u
rnb   vdd nbias 100meg
xmnb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=3 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* gates through 1 kohm: inn at the DC level, inp 400 mV above it
.param vdc = 0.6
vinn  dc 0 {vdc}
vinp  vo 0 {vdc + 0.4}
rinn  dc inn 1k
rinp  vo inp 1k

xdut  vdd 0 inp inn outp outn nbias quiet followers

* ADC sampling load on each output
.include benches/loads.sp

.control
set num_threads=1
save inp inn outp outn
op
let gate_source_diff_mv = 1000 * ((v(inp) - v(outp)) - (v(inn) - v(outn)))
let vgs_outp_mv = 1000 * (v(inp) - v(outp))
let vgs_outn_mv = 1000 * (v(inn) - v(outn))
print vgs_outp_mv vgs_outn_mv
print gate_source_diff_mv
.endc
.end
