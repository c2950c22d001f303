.. ----------------------------------------------------------------------------
.. ota_gain.rst  five-transistor OTA short of its gain row
.. ----------------------------------------------------------------------------

OTA gain short of 54 dB (open)
==============================

**Seen.** The loop bench gives an OTA DC gain of 33 to 40 dB at tt, slow and
fast against the 54 dB row (signoff run signoff/peaksense.toml, schematic).

**Cause.** A five-transistor core's gain is gm over the pair's and the load's
output conductance. A pfet_01v8_lvt at 4 uA and VSD = 0.5 V reaches gm/gds of
150 at L = 2.5 um, 340 at L = 6 um and about 450 at L = 8 um and beyond (DC
sweep of one device at typical). At L = 8 um the pair's gate capacitance on
S2 reaches 1.6 pF or more, which would drop the replica pole and the phase
margin under 55 degrees.

**Next step.** A cascoded core. The level shifter leaves 0.16 V or more between
the pair's drain and the core's output at every corner, which is the room a
PMOS cascode needs. Until then the row stands in signoff/pending with its
worst figure.
