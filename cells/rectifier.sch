v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rectifier.sch  subthreshold rectifier and its replica} 0 -420 0 0 0.5 0.5 {}
T {ports} -420 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -190 0 0 {name=p4 lab=vo}
C {opin.sym} -400 -160 0 0 {name=p5 lab=s1}
C {opin.sym} -400 -130 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 -100 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -70 0 0 {name=p8 lab=wide}

T {rectifier} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.5 W=100 nf=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {20 fingers of 5/0.5: W1/W2 = 10 cancels the Bessel term, centred over 300 to 500 mV} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MT1 L=3 W=6 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {1.5 uA tail: sets the hold node's final approach; L = 3 for matching} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 80 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 0 110 0 0 {name=l10 lab=vss}
T {1.25 pF hold: 12 mV ripple at 100 MHz, 32 ns final approach} 40 80 0 0 0.2 0.2 {}

T {replica} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M2 L=0.5 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l12 lab=vo}
C {lab_pin.sym} 520 -170 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 520 -200 0 0 {name=l14 lab=vss}
T {2 fingers of 5/0.5: IC about 0.15 at 1.5 uA} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MT2 L=3 W=6 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 480 -60 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l18 lab=vss}
T {equal tail} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 80 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 50 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 500 110 0 0 {name=l20 lab=vss}
T {0.1 pF: keeps the replica pole well above the loop crossover} 540 80 0 0 0.2 0.2 {}

T {wide-range mode} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2W L=0.5 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=dw}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=vo}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=vss}
T {2 more fingers of 5/0.5 on VO and S2: with the switch on, M2 has 4 fingers and W1/W2 = 5, which lowers the output by the replica's offset per decade times log10(0.5), 28 mV at tt; a drain off floats down to S2 and carries only the switch's leakage} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MSW L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -320 0 0 {name=l26 lab=wideb}
C {lab_pin.sym} 1020 -290 0 0 {name=l27 lab=dw}
C {lab_pin.sym} 1020 -320 0 0 {name=l28 lab=vdd}
T {drain switch, on while wide is high: 0.75 uA drops well under 10 mV; L = 0.5 keeps its leakage off to nA at fast and hot} 1060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MWIP L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -80 0 0 {name=l30 lab=wide}
C {lab_pin.sym} 1020 -50 0 0 {name=l31 lab=wideb}
C {lab_pin.sym} 1020 -80 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=MWIN L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l33 lab=wideb}
C {lab_pin.sym} 980 20 0 0 {name=l34 lab=wide}
C {lab_pin.sym} 1020 50 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 20 0 0 {name=l36 lab=vss}
T {inverter of the wide pin, a 1.8 V CMOS input like en: minimum devices, no static current} 1060 -90 0 0 0.2 0.2 {}
