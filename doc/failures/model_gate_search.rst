.. ----------------------------------------------------------------------------
.. model_gate_search.rst  model fit stopped on a small tone when hot
.. ----------------------------------------------------------------------------

Model gate search at small tones
================================

**Seen.** The first model sweep stopped at fast, 50 mV, with "measure
gate_level when(WHEN): out of interval" from the replica fit (make
model-sweep at commit d32d711).

**Cause.** The fit sweeps M1's gate for the level at which S1 meets S2 with
VO at VB + A. The search began 50 mV below VB. For a small tone that level is
VB + A less n·UT·ln(rho), and at 85 C n·UT·ln(rho) is above 100 mV, so a
50 mV tone put the level below the start of the search.

**Fix.** The search runs from VB - 0.3 V to VB + A + 0.1 V on the same
0.2 mV grid (commit 58240cb). The sweep then completed at every corner and
amplitude, and the model row's figure at tt did not change.
