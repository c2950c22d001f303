.. ----------------------------------------------------------------------------
.. ota_gain.rst  five-transistor OTA short of its gain row
.. ----------------------------------------------------------------------------

OTA gain short of 54 dB
=======================

**Seen.** With the five-transistor core and a level shifter to VO, the loop
bench gave an OTA DC gain of 32.7 to 39.6 dB at tt, slow and fast, against the
54 dB row (signoff run signoff/peaksense.toml on commit aa0d141, schematic).

**Cause.** A five-transistor core's gain is gm over the pair's and the load's
output conductance. A pfet_01v8_lvt at 4 uA and VSD = 0.5 V reaches gm/gds of
150 at L = 2.5 um, 340 at L = 6 um and about 450 at L = 8 um and beyond (DC
operating points of one device at typical, from a scratch deck that was not
kept). At L = 8 um the pair's gate
capacitance on S2 reaches 1.6 pF or more, which would drop the replica pole
and the phase margin under 55 degrees.

**Fix.** A common-source second stage with Miller compensation (1.0 pF
through 20 kohm) adds about 40 dB. The gain is now 68.8 dB or more at every
corner and crossing, and the phase margin 66 degrees or more (loop bench,
runs/crossings.md). The second stage's PMOS load carries 12 uA, above the 8 uA
tail, because at 4 uA the Miller capacitor dragged VO the wrong way on a 6 dB
rise and settle_rise read 465 ns at fast.
