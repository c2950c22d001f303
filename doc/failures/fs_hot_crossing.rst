.. ----------------------------------------------------------------------------
.. fs_hot_crossing.rst  OTA pair leaves saturation at fs, hot, 1.62 V
.. ----------------------------------------------------------------------------

OTA pair out of saturation at fs, 85 C (open)
=============================================

**Seen.** At the fs_hot crossing (slow NMOS, fast PMOS, 85 C, 1.62 V) detect
reads -6.37% at 400 mV and 2.4 GHz. The loop bench there gives an OTA gain of
1.6 to 10 dB and a least headroom margin of -18 mV, on the stage-side pair
device (signoff sim runs/crossings.toml detect and loop --corner fs_hot,
schematic). The other seven crossings read -1.18% to -2.72%.

**Cause.** The stage-side pair device keeps VSGp + VSGshift - VGS2 of
source-drain voltage. At fs and 85 C both PMOS terms are at their lowest
(0.485 V and 0.21 V) while VGS2 is high (0.60 V), leaving 0.08 to 0.12 V. The
load device under the stage node bounds the shift from the other side at sf
and -40 C, where VSGshift is 0.73 V and the stage node falls to 0.2 V at
300 mV. The lvt shifter's VSG spans 0.51 V over these corners, against a
window of about 0.49 V.

**Attempts.** Each was run with the loop bench at tt, slow, fast, fs_hot,
sf_cold, ff_hot_lowv and ss_passives_low.

1. Shifter n-well on vdd, with the VB diode narrowed to 4 um: fs_hot keeps
   54 mV of margin at 500 mV, but its OTA gain is 16 dB, and sf_cold at
   300 mV loses its load margin (-18 mV, gain 14 dB).
2. Strong-inversion lvt shifters, W/L from 1.5 to 4 at 4 uA, from a DC sweep
   of the device alone: their VSG still spans 0.44 V or more from fs at 85 C
   to sf at -40 C, which leaves no room for 50 mV on both sides.

**Next step.** A core whose pair drains do not depend on the stage node (a
cascode biased from S), or M1 and M2 in isolated p-wells, which lowers VGS2 by
about 0.1 V at the cost of more feedthrough. The crossing stands in
signoff/pending.
