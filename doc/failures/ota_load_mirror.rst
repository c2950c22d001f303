.. ----------------------------------------------------------------------------
.. ota_load_mirror.rst  load mirror pushed the OTA pair into triode
.. ----------------------------------------------------------------------------

OTA load mirror too tall at fast
================================

**Seen.** With the load mirror at W/L = 4/8, detect read +8.0% at 300 mV and
+36% at 200 mV at the fast corner, while typical and slow were within 3.4%
(detect bench, signoff sim at fast, first-cut schematic). S1 and S2 stood
17 mV apart, so the loop had lost balance.

**Cause.** The long, narrow mirror ran in strong inversion, with its diode at
0.77 V at fast. The OTA tail was at S + VSGp = 0.87 V, which left the
mirror-side pair device 0.10 V of source-drain voltage, in triode at 300 mV.

**Fix.** The mirror is W/L = 16/4 in two fingers, in moderate inversion. Its
diode drops to 0.57 V at fast, the pair device keeps 0.25 V, and 300 mV at
fast reads +1.3%. The mirror node also lies closer to the core's output node,
which cuts the OTA's systematic offset.
