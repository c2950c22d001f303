.. ----------------------------------------------------------------------------
.. mim_strip_offset.rst  MIM bottom-plate strip met the next unit
.. ----------------------------------------------------------------------------

MIM bottom-plate strip on the next unit's top plate
===================================================

**Seen.** With the MIM units of the bias cell 1.4 um apart, Magic's full DRC
reported capm.5 (MIM spacing to via3) along the left edges of the CVB units,
and the metal4 of CDC1's right edge ran into the top plate of the CVB unit
beside it (Magic drc check of build/layout/bias.gds, before the script's first
commit).

**Cause.** The kit's cap_mim_m3_1 generator ties each bottom plate to a metal4
strip through a via3 column 1.24 to 1.56 um right of the MIM, and its metal4
reaches 1.64 um out. The first floorplan had taken that strip to lie within
0.9 um of the MIM, so a neighbour 1.4 um away shorted vss to vb.

**Fix.** The columns of MIM units stand 2.2 um apart, which leaves 0.75 um
from a strip's metal4 to the next top plate. Magic's full rules and the kit's
KLayout deck then report no error.
