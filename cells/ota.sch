v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  two-stage loop amplifier} 0 -520 0 0 0.5 0.5 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -290 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -230 0 0 {name=p6 lab=pbias}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=well}

T {five-transistor core} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MTAIL L=2 W=32 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -290 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -320 0 0 {name=l4 lab=vdd}
T {8 uA, four units of the 2 uA reference} 260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MIN1 L=2.5 W=40 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -180 0 0 {name=MIN2 L=2.5 W=40 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -180 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 -150 0 0 {name=l11 lab=stage}
C {lab_pin.sym} 420 -180 0 0 {name=l12 lab=well}
T {lvt, weak inversion: tail headroom at slow; 100 um2 for offset} 60 -120 0 0 0.2 0.2 {}
T {own n-well on the filtered supply, so vdd ripple leaves the threshold alone} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MLOADD L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 20 10 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -20 0 0 {name=MLOAD L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l17 lab=stage}
C {lab_pin.sym} 380 -20 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 420 10 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l20 lab=vss}
T {moderate inversion: mirror node near the stage node} 60 30 0 0 0.2 0.2 {}
T {second stage} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MOUTL L=2 W=48 nf=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 780 -320 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 820 -290 0 0 {name=l25 lab=out}
C {lab_pin.sym} 820 -320 0 0 {name=l26 lab=vdd}
T {12 uA: above the 8 uA tail, so VO slews both ways} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MOUT L=2 W=24 nf=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l27 lab=out}
C {lab_pin.sym} 780 -180 0 0 {name=l28 lab=stage}
C {lab_pin.sym} 820 -150 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l30 lab=vss}
T {The load's W/L at the load's current: the stage node} 860 -200 0 0 0.2 0.2 {}
T {balances at the mirror voltage, whatever VO is.} 860 -180 0 0 0.2 0.2 {}

T {Miller compensation} 800 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 40 0 0 {name=RZ L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 10 0 0 {name=l31 lab=stage}
C {lab_pin.sym} 800 70 0 0 {name=l32 lab=zero}
C {lab_pin.sym} 780 40 0 0 {name=l33 lab=vss}
T {25 k: zero moved into the left half-plane} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l34 lab=zero}
C {lab_pin.sym} 800 190 0 0 {name=l35 lab=out}
T {1.0 pF: loop unity gain 7 to 13 MHz over corners} 840 160 0 0 0.2 0.2 {}
