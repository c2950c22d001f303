.. ----------------------------------------------------------------------------
.. vdc_ripple.rst  carrier ripple on VDC slowed the 6 dB rise
.. ----------------------------------------------------------------------------

Carrier ripple on the OUTN input
================================

**Seen.** The 6 dB rise at 100 MHz took 264 ns at the fs_hot crossing and 256
ns at ff_passives_high, against 250 ns (settle bench at the crossings, run
during the review of the OTA change, schematic of commit 6c3377d).

**Cause.** VDC came from the pin through one 91 kohm, 2.1 pF section with its
corner at 0.8 MHz. At 100 MHz it passed about 5 mV peak to peak of the tone,
and the OUTN follower carried 2.6 mV of it to the output, which kept the
differential output outside its 4 mV band for the last 43 ns.

**Fix.** The same resistor and capacitor area is split into two sections of
46 kohm and 1.05 pF. The tone is 63 dB down on VDC at 100 MHz (detect deck at
tt with a 100 MHz carrier, scratch copy), and the two crossings settle in 234
and 245 ns (runs/crossings.md). At tt, slow and fast the rise fell from 215,
204 and 235 ns to 194, 194 and 196 ns (signoff runs of commits 827f74d and
573e0aa).
