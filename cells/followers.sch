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

T {VO side} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MFP L=2 W=80 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=outp}
T {isolated p-well, body on source; weak inversion at 2 uA} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MTP L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
T {2 uA tail} 60 -50 0 0 0.2 0.2 {}

T {input DC side} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MFN L=2 W=80 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 -170 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 520 -200 0 0 {name=l12 lab=outn}
T {same device and current as MFP} 560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MTN L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 480 -60 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l16 lab=vss}
