.. ----------------------------------------------------------------------------
.. macro_rail_taps.rst  macro tap stripe drawn over the leaves' rails
.. ----------------------------------------------------------------------------

Macro taps over a leaf's rail
=============================

**Seen.** The first macro drawn by layout/peaksense.tcl had 245 Magic drc
errors, all along the bottom edge of the top row: mcon and licon spacing and
width, and "this layer can't abut or partially overlap between subcells"
(Magic drc(full) on build/layout/peaksense.gds, with stand-in bias cell and
the drawn followers).

**Cause.** The vss stripe under the top row was drawn as a substrate tap,
with its diffusion, local interconnect and contacts, at exactly the height of
the leaves' own vss rails. Its contacts landed beside and across the
followers' rail contacts, which Magic cannot merge between a parent and a
child.

**Fix.** The macro's tap stripe lies 0.4 to 1.6 um below the top row, and a
plain metal1 strip joins it to the leaves' rails. Metal1 may overlap between
parent and child. The macro then read zero errors, and it still does with
the drawn bias cell (signoff run signoff/macro.toml, commit d61653c).
