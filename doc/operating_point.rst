.. ----------------------------------------------------------------------------
.. operating_point.rst  device table and headroom window
.. ----------------------------------------------------------------------------

==================================
peaksense operating point
==================================

1. Device table
===============

Every headroom condition of the detector is a sum of gate-source voltages, so
the devices were tabulated at their own current densities before sizing and
again on the finished schematic. The table below gives them at 400 mV, at the
three corners of the specification and at eight crossings. The figures come
from the loop bench's operating point, with the input held at its
DC-equivalent level (signoff sim runs/crossings.toml loop --corner CORNER,
schematic and benches of commit 1683a9a).

=================  =====  =====  =====  =====  =====  =====  =====
Corner             M1     M2     VB     Pair   Shift  Load   Foll.
=================  =====  =====  =====  =====  =====  =====  =====
tt                 0.528  0.615  0.602  0.694  0.460  0.616  0.369
slow               0.615  0.689  0.670  0.831  0.670  0.670  0.445
fast               0.450  0.551  0.544  0.570  0.272  0.570  0.301
ff_hot_lowv        0.452  0.553  0.543  0.515  0.270  0.568  0.304
ss_cold_highv      0.614  0.687  0.672  0.888  0.673  0.672  0.442
sf_hot             0.441  0.542  0.530  0.693  0.496  0.558  0.296
sf_cold            0.570  0.642  0.623  0.875  0.726  0.628  0.397
fs_hot             0.499  0.597  0.591  0.485  0.210  0.610  0.353
fs_cold            0.627  0.701  0.684  0.646  0.439  0.681  0.453
ss_passives_low    0.615  0.689  0.670  0.831  0.670  0.670  0.445
ff_passives_high   0.450  0.551  0.544  0.570  0.272  0.570  0.301
=================  =====  =====  =====  =====  =====  =====  =====

All values are in volts. M1 and M2 are VGS of the rectifier pair, VB is the
diode voltage, Pair is VSG of the OTA input pair (pfet_01v8_lvt, n-well on
vdd), Shift is VSG of the level shifter (pfet_01v8_lvt, body on source), Load
is VGS of the OTA load mirror and Foll. is VGS of the output followers
(nfet_01v8_lvt, body on source). The crossings are defined in
runs/crossings.toml. ff_hot_lowv is ff at 85 C and 1.62 V, ss_cold_highv is ss
at -40 C and 1.98 V, and the sf and fs crossings are at 1.62 V. The two
passives crossings put low or high resistor and capacitor models against slow
or fast transistors.

pfet_01v8 was measured for the pair too. At 4 uA and W/L = 20/2 its VSG is
1.15 V at tt and 1.21 V at slow, which breaks the OTA tail condition at slow
and 1.62 V, so the pair is pfet_01v8_lvt.

2. Headroom window
==================

Each margin below is a node's distance from the saturation need of the device
it feeds, taken at the worst of 300, 400 and 500 mV. The headroom row of the
loop bench asks 50 mV of every margin at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tails, S - 0.2
     - OTA tail, VDD - S - VSGp - 0.15
     - Pair, stage side, - 0.1
     - Pair, mirror side, - 0.1
     - Load, stage - 0.1
     - Followers, OUTN - 0.15
     - Drains, VDD - VO - 0.3
   * - tt
     - 121
     - 489
     - 409
     - 312
     - 361
     - 84
     - 390
   * - slow
     - 101
     - 191
     - 682
     - 378
     - 206
     - 75
     - 154
   * - fast
     - 141
     - 775
     - 163
     - 251
     - 503
     - 93
     - 617
   * - ff_hot_lowv
     - 137
     - 476
     - 103
     - 195
     - 503
     - 89
     - 260
   * - ss_cold_highv
     - 104
     - 488
     - 745
     - 435
     - 205
     - 79
     - 512
   * - sf_hot
     - 136
     - 296
     - 516
     - 386
     - 267
     - 84
     - 268
   * - sf_cold
     - 99
     - 147
     - 829
     - 463
     - 103
     - 75
     - 202
   * - fs_hot
     - 128
     - 522
     - -18
     - 107
     - 600
     - 88
     - 246
   * - fs_cold
     - 103
     - 374
     - 256
     - 181
     - 449
     - 81
     - 143
   * - ss_passives_low
     - 101
     - 191
     - 682
     - 378
     - 206
     - 75
     - 154
   * - ff_passives_high
     - 141
     - 775
     - 163
     - 251
     - 503
     - 93
     - 617

All margins are in mV. Every margin holds 50 mV at every corner and crossing
except the stage-side pair device at fs_hot, where it is -18 mV at 500 mV and
the OTA gain falls to 1.6 dB. That crossing is open (failures/fs_hot_crossing.rst).

The stage-side pair margin is VSGp + VSGshift - VGS2 less 0.1 V, and the load
margin is VB + A - VSGshift less 0.1 V. The shifter's VSG therefore has a
window whose floor is set at fs and 85 C and whose ceiling at sf and -40 C,
about 0.49 V wide, while the lvt shifter moves 0.51 V between them.

3. Input DC range
=================

VB is 0.60 V at typical, 0.67 V at slow and 0.54 V at fast (table above). A
DC-coupled input may sit within 100 mV of VB, which the detect_dc bench runs
at both ends at tt, slow and fast.
