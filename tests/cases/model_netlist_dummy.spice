* bias cell with end dummies beside R_in, both ends of each on vss
.subckt bias vdd vss en ibias in vb vdc nbias pbias
X7 vss vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=44.5
X8 in vb vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=44.5
X9 VSS vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=44.5
.ends
