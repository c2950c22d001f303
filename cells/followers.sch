v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers.sch  matched output source followers} 0 -420 0 0 0.5 0.5 {}
T {ports} -420 -320 0 0 0.3 0.3 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -190 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -130 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -100 0 0 {name=p7 lab=nbias}
C {opin.sym} -400 -70 0 0 {name=p8 lab=quiet}

T {VO side} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MFP L=2 W=80 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=drainp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=outp}
T {own p-well and deep n-well on the source; weak inversion at 2 uA} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MTP L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {2 uA tail} 60 -50 0 0 0.2 0.2 {}

T {input DC side} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MFN L=2 W=80 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l9 lab=drainn}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 -170 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=outn}
T {same device and current as MFP} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MTN L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 480 -60 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l16 lab=vss}

T {drain cascodes} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -500 0 0 {name=MCP L=0.9 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=quiet}
C {lab_pin.sym} 20 -470 0 0 {name=l19 lab=drainp}
C {lab_pin.sym} 20 -500 0 0 {name=l20 lab=vss}
T {native: the follower keeps most of its drain voltage, so its gain does not move} 60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -500 0 0 {name=MCN L=0.9 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l22 lab=quiet}
C {lab_pin.sym} 520 -470 0 0 {name=l23 lab=drainn}
C {lab_pin.sym} 520 -500 0 0 {name=l24 lab=vss}
T {same device as MCP} 560 -540 0 0 0.2 0.2 {}

T {filtered supply: cascode gates and the OTA pair's well} 900 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -500 0 0 {name=RQUIET1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 900 -470 0 0 {name=l26 lab=filter1}
C {lab_pin.sym} 880 -500 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 -500 0 0 {name=RQUIET2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -530 0 0 {name=l28 lab=filter1}
C {lab_pin.sym} 1020 -470 0 0 {name=l29 lab=filter2}
C {lab_pin.sym} 1000 -500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -500 0 0 {name=RQUIET3 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -530 0 0 {name=l31 lab=filter2}
C {lab_pin.sym} 1140 -470 0 0 {name=l32 lab=filter3}
C {lab_pin.sym} 1120 -500 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 -500 0 0 {name=RQUIET4 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -530 0 0 {name=l34 lab=filter3}
C {lab_pin.sym} 1260 -470 0 0 {name=l35 lab=filter4}
C {lab_pin.sym} 1240 -500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 -500 0 0 {name=RQUIET5 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -530 0 0 {name=l37 lab=filter4}
C {lab_pin.sym} 1380 -470 0 0 {name=l38 lab=quiet}
C {lab_pin.sym} 1360 -500 0 0 {name=l39 lab=vss}
T {five 41 k segments in series, 205 k; no DC current, so quiet sits at vdd} 900 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=CQUIET L=10 W=60 nf=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=quiet}
C {lab_pin.sym} 920 -270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 920 -300 0 0 {name=l43 lab=vss}
T {4.7 pF gate capacitor: corner near 160 kHz} 940 -300 0 0 0.2 0.2 {}
