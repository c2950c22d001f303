.. ----------------------------------------------------------------------------
.. ota_rail_zero_short.rst  macro's vdd jog shorted the OTA's Miller zero
.. ----------------------------------------------------------------------------

OTA rail reached across the Miller zero
=======================================

**Seen.** After the OTA's rail moved up to make room for the pair's own well
tap row, lvs of the macro found 22 nets in the layout against 23 in the
schematic, with xota/zero merged into vdd, and macro_error read -160% at
every corner (signoff run signoff/macro.toml during this work, not kept).

**Cause.** The macro reached the OTA's vdd rail with a via at (48.5, 32.8) in
OTA coordinates and ran metal2 straight right to the macro's edge. At the new
rail height that metal2 crossed the zero stack's metal2, from 52.8 to 54.8 um
and 32.6 to 33.2 um, beside the rail's right end. The OTA passed drc and lvs
on its own, because the wire is the macro's.

**Fix.** The macro's metal2 rises 1.7 um from the rail's via before it turns
to the edge, above the zero stack. signoff/macro.toml passes drc and lvs, and
macro_error reads -1.87% at tt (signoff run at commit a416487).

The OTA's first redraw also failed drc on LU.3 (every p-diffusion within
15 um of an n-tap), with a single well tap at the pair's right end. The tap
is a row along the pair's top, under the vdd rail.
