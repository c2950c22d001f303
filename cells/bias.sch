v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference mirrors, VB, input bias, enable} 0 -520 0 0 0.5 0.5 {}
T {ports} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -290 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=in}
C {opin.sym} -400 -230 0 0 {name=p6 lab=vb}
C {opin.sym} -400 -200 0 0 {name=p7 lab=vdc}
C {opin.sym} -400 -170 0 0 {name=p8 lab=nbias}
C {opin.sym} -400 -140 0 0 {name=p9 lab=pbias}

T {enable inverter} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MINVP L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MINVN L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {minimum inverter, static load only} 60 -260 0 0 0.2 0.2 {}

T {reference diode and gate-line filter} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MREF L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vss}
T {2 uA diode; unit 4/3 = 1 uA, strong inversion} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MOFFN L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vss}
T {off: shunts ibias, NMOS tails go dark} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -300 0 0 {name=RNB L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 700 -270 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 680 -300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -180 0 0 {name=CNB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -210 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 700 -150 0 0 {name=l21 lab=vss}
T {18 k and 0.8 pF: keeps S1 ripple off the tail gates} 740 -240 0 0 0.2 0.2 {}

T {PMOS reference} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPREF L=3 W=8 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=vss}
T {2 uA from the NMOS mirror} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPDIODE L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 20 110 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 20 80 0 0 {name=l29 lab=vdd}
T {2 uA diode; unit 8/2 = 2 uA} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MOFFP L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l31 lab=en}
C {lab_pin.sym} 20 350 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 20 320 0 0 {name=l33 lab=vdd}
T {off: pulls pbias to vdd} 60 340 0 0 0.2 0.2 {}

T {VB generator and input bias} 400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MVBSRC L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 380 80 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 420 110 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 420 80 0 0 {name=l37 lab=vdd}
T {2 uA: charges VB in under 2 us} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MVB L=0.5 W=6 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 380 200 0 0 {name=l39 lab=vb}
C {lab_pin.sym} 420 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l41 lab=vss}
T {VGS of an M2-like nfet at 3x its density: S sits near A} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=CVB1 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 50 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 700 110 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 80 0 0 {name=CVB2 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 50 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 780 110 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 80 0 0 {name=CVB3 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 50 0 0 {name=l61 lab=vb}
C {lab_pin.sym} 860 110 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 80 0 0 {name=CVB4 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 50 0 0 {name=l63 lab=vb}
C {lab_pin.sym} 940 110 0 0 {name=l64 lab=vss}
T {5 pF decoupling in four units, because the MIM generator stops at 30 um} 700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 200 0 0 {name=RIN L=44.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l44 lab=vb}
C {lab_pin.sym} 700 230 0 0 {name=l45 lab=in}
C {lab_pin.sym} 680 200 0 0 {name=l46 lab=vss}
T {R_in 46 k, under the 50 k bound} 740 200 0 0 0.2 0.2 {}

T {input DC level for the OUTN follower} 400 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 460 0 0 {name=RDC1 L=44.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 430 0 0 {name=l47 lab=in}
C {lab_pin.sym} 400 490 0 0 {name=l48 lab=dcmid}
C {lab_pin.sym} 380 460 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 460 0 0 {name=CDC1 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 430 0 0 {name=l50 lab=dcmid}
C {lab_pin.sym} 550 490 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 460 0 0 {name=RDC2 L=44.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 430 0 0 {name=l52 lab=dcmid}
C {lab_pin.sym} 700 490 0 0 {name=l53 lab=vdc}
C {lab_pin.sym} 680 460 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 460 0 0 {name=CDC2 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 430 0 0 {name=l55 lab=vdc}
C {lab_pin.sym} 850 490 0 0 {name=l56 lab=vss}
T {Two 46 k, 1.05 pF sections: the tone is down 60 dB at 100 MHz,} 440 520 0 0 0.2 0.2 {}
T {so OUTN carries no ripple into the 1% settling band.} 440 540 0 0 0.2 0.2 {}
