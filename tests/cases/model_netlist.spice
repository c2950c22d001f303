* two cells with poly resistors, one without, for the noise check's parser
.subckt bias vdd vss en ibias in vb vdc nbias pbias
XRNB nbias ibias vss sky130_fd_pr__res_high_po_0p35 l=18 mult=1 m=1
XMREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=3 W=8 nf=2
XRIN in vb vss sky130_fd_pr__res_high_po_0p35 l=44.5 mult=1 m=1
.ends
.subckt ota vdd vss inp inn out pbias
X3 zero stage vss sky130_fd_pr__res_high_po_0p35 l=22
.ends
.subckt followers vdd vss inp inn outp outn nbias
XMFP vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=8
.ends
