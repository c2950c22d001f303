* ------------------------------------------------------------------------------
* peaksense.spice  detector top level and leaf wire loads
* ------------------------------------------------------------------------------

* No leaf netlist is included here. signoff supplies every cell to every deck
* and command, the extraction for a drawn cell and the schematic otherwise, and
* ngspice keeps the first definition of a subcircuit it meets.

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors: these are estimates of routing, not designed parts. The
* schematic leaves (bias, followers) carry their own wiring here. The drawn
* rectifier and OTA bring theirs in the extraction, so their part holds only
* the wiring between the two cells and to the input pin, which no layout
* holds yet.

.subckt wires_bias vss ibias in vb vdc nbias pbias
c_ibias ibias vss 5f
c_in    in    vss 10f
c_vb    vb    vss 10f
c_vdc   vdc   vss 5f
c_nbias nbias vss 20f
c_pbias pbias vss 15f
.ends

.subckt wires_core vss in vo s1 s2
c_in in vss 15f
c_vo vo vss 15f
c_s1 s1 vss 30f
c_s2 s2 vss 20f
.ends

.subckt wires_followers vss inp inn outp outn
c_inp  inp  vss 5f
c_inn  inn  vss 5f
c_outp outp vss 10f
c_outn outn vss 10f
.ends

* ------------------------------------------------------------------------------
* top level
* ------------------------------------------------------------------------------

.subckt peaksense vdd vss en ibias in outp outn
xbias  vdd vss en ibias in vb vdc nbias pbias bias
xrect  vdd vss in vo s1 s2 nbias rectifier
xota   vdd vss s1 s2 vo pbias ota
xfol   vdd vss vo vdc outp outn nbias followers

xwbias vss ibias in vb vdc nbias pbias wires_bias
xwcore vss in vo s1 s2 wires_core
xwfol  vss vo vdc outp outn wires_followers
.ends
