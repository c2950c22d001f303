.. ----------------------------------------------------------------------------
.. macro_fixed_floorplan.rst  a widened rectifier overlapped the OTA
.. ----------------------------------------------------------------------------

Planted fault broke the macro's floorplan
=========================================

**Seen.** The first full sign-off of the macro passed every row, but its
faults check failed: under the replica-width patch, function_tt gave no value,
because "peaksense can't be extracted: the ports vdd and vss are shorted"
(signoff run signoff/peaksense.toml, commit e344bbb).

**Cause.** The macro placed its leaves at fixed origins. The patch draws M2
with 20 fingers instead of 2, which widens the rectifier by 27 um, so it ran
into the OTA and its supply straps touched the OTA's. The doubled-tail patch
widens it by 8 um, which still fitted, but would have put the nbias riser
over the tail fingers' straps at a larger step.

**Fix.** layout/peaksense.tcl reads the rectifier's width from its GDS. The
OTA, the S1/S2 channel, the S1/S2 stubs, the nbias riser and the right-hand
supply rail follow the rectifier's right edge. Under the replica-width patch
the macro then reads zero Magic drc errors and matches in lvs, and
function_tt reads -24.9% at tt (signoff sim of the function bench in a
patched copy of commit e344bbb with the new script).
