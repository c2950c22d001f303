.. ----------------------------------------------------------------------------
.. hold_node_approach.rst  slow final approach of the hold node when hot
.. ----------------------------------------------------------------------------

Rise margin at hot with high capacitance
========================================

**Seen.** At ff, 1.98 V, 85 C with resistors and capacitors at their high
models, the 6 dB rise at 100 MHz settled in 245.3 ns against 250 ns (signoff
sim signoff/peaksense.toml settle --corner ff_passives_high, schematic of
commit 66e2059). Extraction adds routing to S1, which would take the rest of
the margin.

**Cause.** After a rise, M1 conducts only near the crests, and the hold node
makes its last approach with the time constant C1 n UT / It. The high MIM
model raises C1, and the hot corner raises n UT, so this corner is the slowest
of all. With about 1.65 pF, n UT near 40 mV and a 1 uA tail, the constant is about
65 ns there.

**Fix.** Both rectifier tails carry 1.5 uA (W = 6, L = 3, two fingers), so the
ratio of M1 to M2 current is unchanged and the Bessel cancellation stays
centred. On the schematic the rise at the same corner fell to 205.8 ns (same
command, schematic of commit 6a1639b). With the rectifier and OTA drawn it
rose again to 227.4 ns, because the extracted C1 carries 64 fF more between
its plates and S1 has about 35 fF of wiring inside the cell. C1 was then
reduced from 27 x 27 to 25 x 25 um (1.25 pF), and the rise is 216.8 ns on the
extracted rectifier and OTA (signoff sim of settle at ff_passives_high, commit
64765cb). The cost is 1 uA of supply and 12 mV of hold-node ripple at
100 MHz instead of 7 mV. A 2 uA tail with the 1.5 pF hold would have settled
in 197.6 ns but took detect_error at fast and 300 mV to +3.74%, against
+3.05% for the smaller hold (scratch copies, extracted). The case is kept as
the corner ff_passives_high of signoff/peaksense.toml, where every all-corner
row runs.
