.. ----------------------------------------------------------------------------
.. fs_hot_crossing.rst  OTA pair left saturation at fs, hot, 1.62 V
.. ----------------------------------------------------------------------------

OTA pair out of saturation at fs, 85 C
======================================

**Seen.** With the level-shifted OTA, the fs_hot crossing (slow NMOS, fast
PMOS, 85 C, 1.62 V) read -6.37% at 400 mV and 2.4 GHz. The loop bench there
gave an OTA gain of 1.6 to 10 dB and a least headroom margin of -18 mV, on the
stage-side pair device (signoff sim runs/crossings.toml detect and loop
--corner fs_hot, schematic of commit 1683a9a). tt, slow and fast had all
passed.

**Cause.** The stage-side pair device kept VSGp + VSGshift - VGS2 of
source-drain voltage. At fs and 85 C both PMOS terms are at their lowest
(0.485 V and 0.21 V) while VGS2 is high (0.60 V). The load device under the
stage node bounded the shift from the other side at sf and -40 C, where
VSGshift was 0.73 V and the stage node fell to 0.2 V at 300 mV. The lvt
shifter's VSG spans 0.51 V between the two, against a window of about 0.49 V.

**Attempts that failed.** The shifter's n-well on vdd, with the VB diode
narrowed to 4 um, gave fs_hot 54 mV of margin at 500 mV but left sf_cold at
300 mV with -18 mV on its load and 14 dB of gain. Strong-inversion lvt
shifters (W/L of 1.5 to 4 at 4 uA, DC operating points from a scratch deck that
was not kept) still spanned 0.44 V or more between the
two crossings.

**Fix.** The common-source second stage (ota_output_headroom.rst) puts the
core's output at an nfet VGS, so the pair's margin no longer depends on VO.
fs_hot now reads +0.24% with 88 mV of headroom and 68.8 dB of gain
(runs/crossings.md).
