.. ----------------------------------------------------------------------------
.. supply_ripple.rst  supply ripple through the OTA's wells and the followers
.. ----------------------------------------------------------------------------

Supply ripple at the output
===========================

**Seen.** With 20 mV on vdd and a 400 mV tone at 100 MHz, the differential
output carried the ripple at 39.6 dB of rejection at 1 MHz and 20.5 dB at
5 MHz at tt, against 40 dB. The other corners read 40.0 and 21.4 dB (slow),
39.1 and 19.4 dB (fast) and 38.6 and 21.0 dB (ff_passives_high), all on the
macro's extraction (psrr bench, signoff sim at commit 63c3270).

**Where it enters.** The psrr deck that signoff generated was rerun with the
supply of one block at a time moved to a quiet source at the corner's vdd, and each node's
component at the ripple frequency was fitted over whole periods (schematic of
commit 63c3270, 5 MHz, 1 us to 2 us). The table gives the output's rejection
at tt, slow, fast and ff_passives_high.

=================================================  ====  ====  ====  ================
Supply on the ripple                               tt    slow  fast  ff_passives_high
=================================================  ====  ====  ====  ================
every block                                        21.5  22.3  20.6  22.0
every block but the rectifier                      21.7  22.6  20.8  22.2
every block but the OTA and the bias cell          29.6  29.9  29.2  31.0
every block but the followers and their junctions  23.6  24.3  22.7  23.6
the rectifier alone                                53.0  52.1  53.0  51.7
=================================================  ====  ====  ====  ================

The rectifier pair's drains are not the path. With the rectifier alone on
the ripple, S1 and S2 move 0.16 and 0.13 mV at tt and the output 0.05 mV.
Two paths carry the rest.

- The OTA's input pair sits in an n-well tied to vdd. Ripple on the well moves
  the pair's threshold by body effect, so the tail node follows vdd by 4.0 mV
  of the 20 (4.3 mV at slow, 3.8 mV at fast). The tail reaches S1 and S2
  through each input device's gate capacitance, about 0.5 pF. S1 holds
  1.25 pF and S2 0.1 pF behind M2's source, so the two hold nodes take
  different shares (S1 1.41 mV, S2 0.96 mV at tt), and the loop turns the
  difference into 1.6 mV on VO. With the OTA and the bias cell on a quiet
  supply, VO moves 0.17 mV.
- The followers' drains sit on vdd. Their gate-drain capacitance puts 0.64 mV
  on VDC, which is a 46 kohm node behind 1.05 pF, while VO is driven by the
  OTA and barely moves. The p-well to deep n-well junctions (the kit's diode,
  added by the bench) put 1.2 and 0.5 mV on OUTP and OUTN directly, unequal
  because OUTP's junction sits 0.4 V nearer vdd.

The bias cell's own rejection is sound. pbias follows vdd to 19.8 of 20 mV,
so the PMOS tails hold their current, and with only the bias cell quiet the
rejection falls to 19.6 dB.

**Fix.** A filtered supply, quiet, is made in the followers cell from vdd
through 205 kohm of high-po resistor into a 4.7 pF gate capacitor, with its
corner near 160 kHz. It carries no DC current, so it sits at vdd.

- The OTA's input pair gets an n-well of its own on quiet, so the pair keeps
  its operating point while vdd ripple no longer reaches its threshold. Tying
  the well to the tail instead removes the ripple as well, but the lvt pair
  then loses its body effect, the tail falls by 200 mV and the pair's margin
  to the stage node drops to 23 mV at fast (loop bench, schematic).
- Each follower's drain is held by a native cascode whose gate is on quiet,
  so VDC sees a quiet drain. An lvt cascode left the follower 0.24 V of drain
  at slow and 500 mV, where its drain-induced barrier lowering changes with
  the signal and moved the detection error by -0.22 % of A. A native 4/0.8
  device moved it by -0.08 %, but kept only 0.14 V across itself at the
  sf_hot crossing (make crossings on the circuit of commit f59426e), so the cascode is a
  native 1/0.9, which keeps 0.21 V there and moves the error by -0.11 %
  (loop and detect benches, schematic).
- Each follower sits in a deep n-well pocket of its own, tied to its output,
  so no well junction of an output reaches vdd.

On the macro's extraction the three together read 49.4 dB or more at 1 and
5 MHz at every corner (psrr bench, signoff sim at commit a416487), against
38.6 to 40.0 dB at 1 MHz and 19.4 to 21.4 dB at 5 MHz before.
