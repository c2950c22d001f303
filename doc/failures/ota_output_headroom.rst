.. ----------------------------------------------------------------------------
.. ota_output_headroom.rst  OTA output device left saturation
.. ----------------------------------------------------------------------------

OTA output device out of saturation
===================================

**Seen.** With the plan's five-transistor OTA driving VO straight from its
output node, the detector read -6.6% at 400 mV and 2.4 GHz at typical (detect
bench at tt, on a copy of the current schematic with the level shifter taken
out of the OTA netlist), against -1.9% with the shifter.

**Cause.** The output device's source-drain voltage is VSGp - VGS2. The device
table (operating_point.rst) shows no pair that keeps it 0.1 V or more at fast
and fs while the OTA tail, at S + VSGp, stays saturated at slow with 1.62 V.
pfet_01v8 breaks the tail condition at slow, and pfet_01v8_lvt leaves
VSGp - VGS2 near zero at fast and fs.

**Fix.** A pfet_01v8_lvt source follower at 2 uA, body on its source, shifts
the core's output node up by one VSG to VO. The core's output now sits near
the load mirror's gate, and the pair device's source-drain voltage becomes
VSGp + VSGshift - VGS2, 0.16 V or more at every corner (loop bench,
margin_pair_stage). The follower's pole lies near 50 MHz, above the loop's
unity gain of about 4 MHz.
