* ------------------------------------------------------------------------------
* peaksense.spice  detector top level
* ------------------------------------------------------------------------------

* No leaf netlist is included here. signoff supplies every cell to every deck
* and command, and the macro's own extraction in place of this subcircuit
* wherever peaksense is instantiated. This file is also the lvs reference of
* the macro, with the leaves' netlists beside it.

* wide high halves the replica's width ratio: the wide-range mode
.subckt peaksense vdd vss en wide ibias in outp outn
xbias  vdd vss en ibias in vb vdc nbias pbias bias
xrect  vdd vss in vo s1 s2 nbias wide rectifier
xota   vdd vss s1 s2 vo pbias quiet ota
xfol   vdd vss vo vdc outp outn nbias quiet followers
.ends
