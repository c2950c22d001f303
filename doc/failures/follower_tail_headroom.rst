.. ----------------------------------------------------------------------------
.. follower_tail_headroom.rst  follower tails and VB too low
.. ----------------------------------------------------------------------------

Follower tails short of headroom
================================

**Seen.** The headroom row of the loop bench gave 22 to 26 mV at tt, slow and
fast, against the 50 mV it asks. The OUTN follower's source sat 0.17 V above
ground at typical, and S1 fell to 0.25 V at slow and 300 mV (loop bench,
signoff sim at each corner, schematic with the VB diode at W = 20 um).

**Cause.** VB was the VGS of a W = 20 um nfet_01v8 at 2 uA, 0.54 V at typical.
VB less the follower's VGS left the follower tails 0.02 V over their 0.15 V
need, and S = VB + A - VGS2 left the rectifier tails little more.

**Fix.** The VB diode is W = 6 um in two fingers, at three times M2's current
density, which raises VB by 54 to 67 mV over tt, slow and fast (0.60 V at
typical). The least margin is now 75 mV at slow. The OTA tail, which loses
the same amount, keeps 0.19 V at slow and 500 mV (operating_point.rst).
