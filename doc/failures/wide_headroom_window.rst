.. ----------------------------------------------------------------------------
.. wide_headroom_window.rst  rectifier tails short of headroom at 120 mV
.. ----------------------------------------------------------------------------

Rectifier tails short of headroom at the wide mode's low end
============================================================

**Seen.** With wide high, the detect bench's least saturation margin reads
-43.4 mV at slow, -30.4 mV at tt and -17.2 mV at fast at 120 mV, and 11.5 to
35.6 mV at 200 mV, against the 50 mV of wide_headroom (signoff sim of the
detect bench on the macro's extraction, commit 2ac80fa). At every crossing
it reads -46.8 to -18.1 mV at 120 mV (runs/crossings_wide.md). The margin
that runs out is the rectifier tails', the hold nodes less 0.2 V. The OTA
input pair keeps 105 mV or more at the four corners, and only at the fs_hot
crossing does it fall short, where 120 mV also reads +16.8%.

**Cause.** The hold node is M1's DC-equivalent gate less its gate-source
voltage at the tail current, S1 = VB + m·UT·ln I0(A/(m·UT)) - VGS1, so it
falls with the amplitude in either mode. The mode moves VO and S2's replica,
never S1. From 300 mV, where the tails keep 102 to 145 mV, to 120 mV the
rectified level falls by about 0.16 V. A common shift of the hold nodes
would have to come from VB, and it moves the top of the range by the same
amount: at slow the tails need 93 mV more at 120 mV, while the OTA tail keeps
124 mV at 600 mV, only 74 mV above its own 50 mV margin.

**Attempts.** Three changes were run on the schematic at the four corners
(``sh runs/wide_headroom.sh``, one record each in runs/wide_headroom/, on the
leaves' schematics). The OTA's load mirror
and second stage at half their current density raise the pair's margin by
31 to 41 mV and leave the tails as they are. The VB generator at a quarter
of its W/L raises the tails by 5 to 18 mV, short of the 63 to 93 mV needed.
At a thirty-second of its W/L, VB rises by 111 to 153 mV and the row is met
at every corner (68.7 mV at slow), but the OTA tail at 600 mV falls from 119.5
to 27.0 mV at slow, and the normal mode's headroom row falls from 71.6 to
26.9 mV there (runs/wide_headroom/vb_raised_more.md).

**Outcome.** The row stands in signoff/pending with its best figure, out of
reach with this rectifier, because one bias level cannot serve both ends of a
120 to 600 mV range at slow. The detection error itself holds at 120 mV at
every corner (-2.9 to +6.4%). In a one-off DC sweep of one schematic tail
device at its bias (not kept), BSIM's vdsat read 62 to 95 mV at tt, slow and fast, and the
current at 0.15 V was 2.5 to 2.8% below its value at 0.3 V. A later design could move the tails' drains up in the wide mode alone,
or give the OTA a lower-threshold tail, and the row would then say whether
either works.
