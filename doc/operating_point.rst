.. ----------------------------------------------------------------------------
.. operating_point.rst  device table and headroom window
.. ----------------------------------------------------------------------------

=========================
peaksense operating point
=========================

1. Device table
===============

Every headroom condition of the detector is a sum of gate-source voltages, so
the devices were tabulated at their own current densities before sizing and
again on the finished schematic. The table below gives them at 400 mV, at the
three corners of the specification and at eight crossings. The figures come
from the loop bench's operating point, with the input held at its
DC-equivalent level (signoff sim runs/crossings.toml loop --corner CORNER, on
the schematic and benches of commit 6c3377d).

=================  =====  =====  =====  =====  =====  =====  =====
Corner             M1     M2     VB     Pair   CS     Load   Foll.
=================  =====  =====  =====  =====  =====  =====  =====
tt                 0.524  0.616  0.602  0.694  0.633  0.616  0.369
slow               0.613  0.689  0.670  0.832  0.689  0.669  0.445
fast               0.446  0.552  0.544  0.568  0.585  0.570  0.301
ff_hot_lowv        0.448  0.554  0.543  0.512  0.583  0.569  0.304
ss_cold_highv      0.611  0.687  0.672  0.890  0.691  0.671  0.442
sf_hot             0.437  0.543  0.530  0.693  0.573  0.558  0.296
sf_cold            0.567  0.642  0.623  0.877  0.647  0.627  0.397
fs_hot             0.495  0.602  0.591  0.464  0.626  0.610  0.353
fs_cold            0.625  0.701  0.684  0.646  0.700  0.680  0.453
ss_passives_low    0.613  0.689  0.670  0.832  0.689  0.669  0.445
ff_passives_high   0.446  0.552  0.544  0.568  0.585  0.570  0.301
=================  =====  =====  =====  =====  =====  =====  =====

All values are in volts. M1 and M2 are VGS of the rectifier pair, VB is the
diode voltage, Pair is VSG of the OTA input pair (pfet_01v8_lvt, n-well on
vdd), CS is VGS of the OTA's common-source stage (the core's output node),
Load is VGS of the OTA load mirror and Foll. is VGS of the output followers
(nfet_01v8_lvt, body on source). The crossings are defined in
runs/crossings.toml. ff_hot_lowv is ff at 85 C and 1.62 V, ss_cold_highv is ss
at -40 C and 1.98 V, and the sf and fs crossings are at 1.62 V. The two
passives crossings put low or high resistor and capacitor models against slow
or fast transistors.

The pair's device was chosen from the table below. Each candidate carries 4 uA
with its gate at 0.35 V, its drain 0.5 V below its source and its n-well on
vdd (signoff sim runs/crossings.toml devices --corner CORNER).

==========  ==============  ====================
Corner      pfet_01v8 20/2  pfet_01v8_lvt 40/2.5
==========  ==============  ====================
tt          1.180           0.702
slow        1.236           0.840
fast        1.133           0.577
fs_hot      1.043           0.474
sf_cold     1.258           0.885
==========  ==============  ====================

With pfet_01v8 the OTA tail would need S + 1.24 V + 0.15 V at slow, 1.85 V
for S = 0.46 V at 500 mV, against a 1.62 V supply. The pair is therefore
pfet_01v8_lvt, whose larger matching constant is paid for with 100 um2 per
device.

2. Headroom window
==================

Each margin below is a node's distance from the saturation need of the device
it feeds, taken at the worst of 300, 400 and 500 mV, in mV. The headroom row
of the loop bench asks 50 mV of every margin at tt, slow and fast. The columns
are the rectifier tails (S - 0.2 V), the OTA tail (VDD - S - VSGp - 0.15 V),
the pair device on the stage side and on the mirror side (source-drain voltage
- 0.1 V), the mirror device under the stage node (stage - 0.1 V), the follower
tails (OUTN - 0.15 V) and the drains of M2 and the followers (VDD - VO - 0.3 V).

=================  ======  ======  ======  ======  ======  ======  ======
Corner             Tails   OTA     Stage   Mirror  Load    Foll.   Drains
=================  ======  ======  ======  ======  ======  ======  ======
tt                    125     486     297     315     533      84     385
slow                  104     189     360     380     588      75     152
fast                  145     771     239     255     485      93     609
ff_hot_lowv           141     472     183     198     483      89     250
ss_cold_highv         107     486     418     438     591      79     511
sf_hot                140     293     373     389     473      84     264
sf_cold               102     146     446     466     546      75     201
fs_hot                143     519      95     111     525      88     201
fs_cold               105     372     164     184     599      81     138
ss_passives_low       104     189     360     380     588      75     152
ff_passives_high      145     771     239     255     485      93     609
=================  ======  ======  ======  ======  ======  ======  ======

Every margin holds 50 mV at every corner and crossing. The least are the
follower tails at slow (75 mV) and the stage-side pair device at fs_hot
(95 mV).

Because the core drives a common-source stage sized at the load mirror's
current density, its output node sits at the mirror voltage whatever VO is.
The two pair devices then see equal source-drain voltages, set by S + VSGp
less an nfet VGS, and the fs crossing that broke the first cut's level
shifter (failures/fs_hot_crossing.rst) keeps 95 mV.

3. Input DC range
=================

VB is 0.60 V at typical, 0.67 V at slow and 0.54 V at fast (table above). A
DC-coupled input may sit within 50 mV of VB. The detect_dc bench runs both
ends at 300 and 500 mV at tt, slow and fast. At 100 mV below VB the follower
tails lose their 50 mV margin at slow and fs_hot, which sets the range.
