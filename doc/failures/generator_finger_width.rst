.. ----------------------------------------------------------------------------
.. generator_finger_width.rst  VB diode drawn at twice its width
.. ----------------------------------------------------------------------------

VB diode drawn at twice its width
=================================

**Seen.** The first cut of layout/bias.tcl failed lvs with XMVB as nfet_01v8
W=6 L=0.5 in the schematic and W=12 L=0.5 in the layout (signoff extract
signoff/bias.toml bias, before the script's first commit).

**Cause.** The script passed the schematic's total width to the kit's
generator as w 6 with nf 2. The generator's w is the width of one finger, so
it drew two fingers of 6 um.

**Fix.** MVB is drawn as w 3 with nf 2. Every other device of the cell is
drawn one finger a call, where the two widths are the same.
