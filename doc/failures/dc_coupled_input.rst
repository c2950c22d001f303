.. ----------------------------------------------------------------------------
.. dc_coupled_input.rst  OUTN on VB misread a DC-coupled input
.. ----------------------------------------------------------------------------

DC-coupled input read through VB
================================

**Seen.** With the OUTN follower on VB, as first planned, a 400 mV tone at
2.4 GHz from a 50 ohm source DC-coupled 100 mV above VB read +16.0%, and 100 mV
below VB read -16.6% (detect_dc bench at tt, on a copy of commit aa0d141 with
the follower's input moved back to VB). Every bench with the 2 pF coupling
capacitor read within 5%, so none of them showed it.

**Cause.** M1's gate, and so VO, follow the pin's own DC level. VB moves only
a fraction of the offset, because R_in (46 kohm) works against the VB diode.
OUTP - OUTN then carries most of the DC offset.

**Fix.** The bias cell brings out VDC, the pin's DC level through two RC
sections of 46 kohm res_high_po and 1.05 pF MIM, and the OUTN follower senses
it. VB remains a weak default bias through R_in for an AC-coupled input. The
same two cases at 400 mV read -1.52% and -1.37% at tt (detect_dc bench,
signoff run of commit 6c3377d, with one 91 kohm, 2.1 pF section).

The input DC range is 50 mV either side of VB. At 100 mV below VB the
follower tails lose their headroom margin at slow and fs_hot, and the error at
fs_hot and 300 mV reaches +4.87% (design_review.rst, R11).
