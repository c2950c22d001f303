.. ----------------------------------------------------------------------------
.. changes.rst  figures before and after past design changes
.. ----------------------------------------------------------------------------

===================================================
peaksense figures before and after design changes
===================================================

The datasheet gives the design as it stands. The figures below compare it
with the design before two changes of the drawn macro, and each names the
runs it comes from. The failure notes *Supply ripple at the output* and
*Integration bench stopped on a wholly blocked pin* give how each change was
found.

1. Supply rejection
===================

The psrr bench of the datasheet, section 4.1, was run on the drawn macro
before the filtered supply (the bench at commit 63c3270, with the pw2dn
diode of the old shared well to vdd), with it (commit a416487), and with the
metal4 supply straps (commit df846e0). The table below gives the rejection in
dB.

================  ============  ==============  ==============  ============  ==============  ==============
Corner            1 MHz before  1 MHz, a416487  1 MHz, df846e0  5 MHz before  5 MHz, a416487  5 MHz, df846e0
================  ============  ==============  ==============  ============  ==============  ==============
tt                39.6          50.6            50.5            20.5          53.8            52.7
slow              40.0          49.4            49.3            21.4          49.8            49.3
fast              39.1          51.1            50.9            19.4          50.0            50.0
ff_passives_high  38.6          50.0            49.8            21.0          56.7            55.2
================  ============  ==============  ==============  ============  ==============  ==============

The straps moved the vdd to OUTN coupling from 1.35 to 0.98 fF, and the
5 MHz figure follows it. The couplings from vdd to S1, S2 and VO stayed at
12.32, 5.99 and 4.91 fF.

The fix of the filtered supply adds five resistor segments, one gate
capacitor and two native cascodes, and no current. The extraction's coupling
from vdd fell from 15.5, 11.8 and 15.4 fF to 12.3, 6.0 and 4.9 fF on S1, S2
and VO, from 38.8 and 38.5 fF to 0.9 and 1.4 fF on OUTP and OUTN, and from
7.0 fF to none on VDC (psrr bench's cells.spice, commits 63c3270 and
a416487).

The table below compares each binding row's worst figure on the drawn macro
before the supply-rejection work (commit 218b9a5) with the macro after it
(commit a416487).

=================  ===============  ================  ===============
Row                Limit            Before (218b9a5)  After (a416487)
=================  ===============  ================  ===============
function_tt        -5 to 5 %        -1.87             -1.96
function           -5 to 5 %        -2.76             -2.88
detect_error       -5 to 5 %        -3.56 to 3.06     -3.68 to 3.02
hf_vs_lf           -2 to 2 %        0.05              0.09
drift              at most 12 mV    9.21              9.40
offset_sigma       at most 5 mV     2.81              2.97
settle_rise        at most 250 ns   216.6             216.8
settle_fall        at most 5000 ns  402.5             411.3
loop_pm            at least 55 deg  68.0              67.5
supply_current     at most 45 uA    32.6              32.6
startup            at most 10 us    4.90              4.93
model              -1.5 to 1.5 %    1.18              1.14
detect_dc_coupled  -5 to 5 %        -3.63 to 3.11     -3.72 to 3.11
ota_gain           at least 54 dB   80.8              80.8
headroom           at least 50 mV   75.7              72.3
=================  ===============  ================  ===============

Every binding row keeps at least nine tenths of its margin. The cascodes
take 0.12% of A off the 500 mV point at slow, through the followers'
drain-induced barrier lowering, and the headroom row's least margin is now
the followers' tails at slow, 3.4 mV lower than before for the same reason.

The offset sigma is a 30-sample estimate, whose own 95% range is about -20%
to +34% of the true sigma, and the new devices change which of the fixed
seeds' draws fall on which device. It read 3.36 mV with the cascodes at
4/0.8 (commit f59426e) and 2.97 mV with the native 1/0.9 cascodes. With 200
samples the sigma reads 2.95 mV before (signoff sim signoff/peaksense.toml
offset --corner tt --samples 200 at commit 63c3270, whose circuit is that of
218b9a5) and 2.89 mV after (``make mismatch``, runs/mismatch.md, commit
0370e2f), so the mismatch itself has not grown. The worst of the 200 samples
reads -16.7 mV, against their mean of -7.9 mV, which is the detection error
at 400 mV and 100 MHz.

2. Supply pins
==============

The integration bench of the datasheet, section 8.3, was run on the macro's
LEF with its old metal1 supply pins (``python3 -m integrate.bench`` on the
LEF built at commit 13c273c), on the metal4 straps (signoff run
signoff/macro.toml at commit 8404729) and with the planted fault
vss_pin_metal1.patch (that run's fault check, and the same command on the
patched copy's LEF for the pin lengths). The table below gives its figures,
with the pin lengths read from the LEF.

============================  ===========  ============  ============  ============
LEF                           unconnected  blocked_pins  vdd pin (um)  vss pin (um)
============================  ===========  ============  ============  ============
metal1 pins (commit 13c273c)  2            2             190.17        37.59
metal4 straps                 0            0             134.0         134.0
planted fault                 4            1             134.0         37.59
============================  ===========  ============  ============  ============

On the old pins, pdngen reported 63% of vdd's pin and 70% of vss's pin under
metal2 obstruction, and the power check found vss unconnected.
