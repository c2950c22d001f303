* ------------------------------------------------------------------------------
* peaksense.spice  detector top level and leaf wire loads
* ------------------------------------------------------------------------------

.include ../build/xschem/bias.spice
.include ../build/xschem/rectifier.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/followers.spice

* ------------------------------------------------------------------------------
* estimated wire loads, one part per leaf
* ------------------------------------------------------------------------------
* Plain capacitors: these are estimates of routing, not designed parts.
* A drawn leaf drops its own part and brings its extracted netlist instead.

.subckt wires_bias vss ibias in vb vdc nbias pbias
c_ibias ibias vss 5f
c_in    in    vss 10f
c_vb    vb    vss 10f
c_vdc   vdc   vss 5f
c_nbias nbias vss 20f
c_pbias pbias vss 15f
.ends

.subckt wires_rectifier vss in vo s1 s2
c_in in vss 15f
c_vo vo vss 5f
c_s1 s1 vss 20f
c_s2 s2 vss 10f
.ends

.subckt wires_ota vss inp inn out
c_inp inp vss 10f
c_inn inn vss 10f
c_out out vss 10f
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
xwrect vss in vo s1 s2 wires_rectifier
xwota  vss s1 s2 vo wires_ota
xwfol  vss vo vdc outp outn wires_followers
.ends
