.. ----------------------------------------------------------------------------
.. rail_port_label.rst  vss port label cut short on the followers rail
.. ----------------------------------------------------------------------------

Port label cut short on a rail
==============================

**Seen.** In the first cut of the followers layout, the vss label and its pin
shape covered only 0 to 10.985 um of the 45 um rail, while the vdd label
covered the whole top rail. The Magic log read `Adjusting size of label "vss"`
three times while the later ports were labelled and made. drc and lvs passed
all the same (signoff run signoff/followers.toml, first cut of
layout/followers.tcl).

**Cause.** Two via1 on the rail brought the vss strap above the tails down to
it. Magic re-fitted the rail's label as the cell was edited after it, and cut
the label back so that it ended at the right edge of the first via1. The macro
would have seen a vss pin on a quarter of the rail.

**Fix.** The rail holds no via1. Each dummy tail's outer stripe is joined on
metal1 to its gate pad, whose column drops to the rail, so that the vss strap
reaches the rail through the dummies. The vss label and pin now span the whole
rail, and drc and lvs still pass.
