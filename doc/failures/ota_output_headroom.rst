.. ----------------------------------------------------------------------------
.. ota_output_headroom.rst  OTA output device left saturation
.. ----------------------------------------------------------------------------

OTA output device out of saturation
===================================

**Seen.** With the plan's five-transistor OTA driving VO straight from its
output node, the detector read -6.6% at 400 mV and 2.4 GHz at typical (detect
bench at tt, on a copy of the first-cut schematic with the level shifter
taken out of the OTA netlist), against -1.9% with the shifter.

**Cause.** The output device's source-drain voltage is VSGp - VGS2. The device
table (operating_point.rst) shows no pair that keeps it 0.1 V or more at fast
and fs while the OTA tail, at S + VSGp, stays saturated at slow with 1.62 V.
pfet_01v8 breaks the tail condition at slow, and pfet_01v8_lvt leaves
VSGp - VGS2 near zero at fast and fs.

**First fix.** A pfet_01v8_lvt source follower at 2 uA shifted the core's
output up by one VSG to VO. It met every row at tt, slow and fast, but failed
at the fs_hot crossing (fs_hot_crossing.rst), and left the OTA gain at 33 to
40 dB (ota_gain.rst).

**Fix.** The OTA has a second stage. An nfet_01v8 common-source device, at the
load mirror's current density, takes the core's output, and its drain is VO.
No input device has VO on its drain any more, and both pair devices keep 95
mV or more over their need at every corner and crossing (loop bench, rows
headroom, runs/crossings.md).
