.. ----------------------------------------------------------------------------
.. poly_resistor_model.rst  schematic and drawn high-po resistors disagreed
.. ----------------------------------------------------------------------------

High-po resistor model of the schematic
=======================================

**Seen.** The drawn Miller resistor RZ (0.35 um wide, 22 um long) extracted
as sky130_fd_pr__res_high_po_0p35 and read 24.9 kohm at tt, where the
schematic's sky130_fd_pr__res_high_po of the same size read 22.3 kohm
(operating point of both models at 1 V, tt, scratch deck). lvs matched,
because resistor bodies are not compared, so the extracted loop ran with a
different compensation zero from the schematic. The bias cell's 50 um
resistors read 55.9 kohm in the 0.35 um model against 49.5 kohm, above the
50 kohm bound on R_in.

**Cause.** The kit has a width-scalable high-po model and fixed-width models
for its drawn widths. Magic's generator and extraction use the fixed-width
one, and the schematic had used the scalable one.

**Fix.** Every high-po resistor of the schematic uses the 0.35 um model. RZ
keeps its 22 um and is now 25 kohm, which moves the zero a little lower, and
the loop's phase margin at fast is 67.9 degrees on the extracted OTA, against
64.9 on the schematic before (signoff sim signoff/peaksense.toml loop --corner
fast, commits 64765cb and 573e0aa). The bias cell's resistors are shortened to
keep their values: RNB from 20 to 18 um and R_in and both VDC sections from 50
to 44.5 um.
