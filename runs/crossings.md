# Crossing runs

These runs were made outside CI with `make crossings` (runs/crossings.sh,
which calls `signoff sim runs/crossings.toml BENCH --corner CORNER` for each
bench and crossing), at commit 76b6d3a. Every bench simulates the macro's
extraction: the four drawn leaves and the top-level wiring between them, flat.
The loop bench builds the loop from the leaves' extractions with the macro's
top-level wiring on VO, S1 and S2. The eighth crossing, ff_passives_high, is a
corner of signoff/peaksense.toml and runs in CI. Its figures below come from
`signoff run signoff/peaksense.toml --release` at commit 218b9a5. The run took
35 minutes with four benches at a time.

The first table gives detect's error in % at 2.4 GHz for each amplitude. The
200 mV column belongs to the stretch row.

| Crossing         | Process          | VDD  | Temp | 300 mV | 400 mV | 500 mV | 200 mV |
|------------------|------------------|------|------|--------|--------|--------|--------|
| ff_hot_lowv      | ff               | 1.62 | 85   |   2.88 |  -0.71 |  -2.46 |  11.99 |
| ss_cold_highv    | ss               | 1.98 | -40  |  -0.82 |  -2.82 |  -3.74 |   4.28 |
| sf_hot           | sf               | 1.62 | 85   |   2.84 |  -0.70 |  -2.43 |  11.71 |
| sf_cold          | sf               | 1.62 | -40  |  -1.00 |  -2.98 |  -3.90 |   4.15 |
| fs_hot           | fs               | 1.62 | 85   |   3.40 |  -0.53 |  -2.34 |  14.56 |
| fs_cold          | fs               | 1.62 | -40  |  -0.89 |  -2.90 |  -3.84 |   4.44 |
| ss_passives_low  | ss, R and C low  | 1.62 | -40  |  -1.15 |  -3.16 |  -4.08 |   4.06 |
| ff_passives_high | ff, R and C high | 1.98 | 85   |   3.06 |  -0.46 |  -2.18 |  11.88 |

The second table gives the 6 dB rise and fall at 100 MHz in ns, and the loop
bench's least headroom margin in mV, phase margin in degrees and OTA gain in
dB, each the worst over 300, 400 and 500 mV.

| Crossing         | Rise  | Fall  | Headroom | PM   | Gain |
|------------------|-------|-------|----------|------|------|
| ff_hot_lowv      |   197 |   372 |   88     | 75.6 | 77.3 |
| ss_cold_highv    |   147 |   332 |   80     | 73.0 | 84.4 |
| sf_hot           |   196 |   372 |   82     | 74.2 | 82.9 |
| sf_cold          |   147 |   322 |   74     | 75.2 | 83.6 |
| fs_hot           |   226 |   402 |   83     | 74.9 | 66.8 |
| fs_cold          |   176 |   342 |   82     | 77.0 | 79.2 |
| ss_passives_low  |   137 |   302 |   76     | 69.9 | 83.4 |
| ff_passives_high |   217 |   403 |   92     | 79.6 | 80.8 |

The third table gives the function bench's error at 400 mV in %, the worse of
2.4 GHz and 100 MHz, the drift from -40 to 85 C in mV, and the start-up time in
us, the worse of the two rails of VO.

| Crossing         | Function | Drift | Startup |
|------------------|----------|-------|---------|
| ff_hot_lowv      | -0.74    | 9.23  | 4.43    |
| ss_cold_highv    | -2.90    | 9.05  | 4.01    |
| sf_hot           | -0.72    | 9.14  | 4.32    |
| sf_cold          | -3.06    | 9.14  | 4.05    |
| fs_hot           | -0.55    | 9.51  | 5.02    |
| fs_cold          | -2.99    | 9.51  | 4.29    |
| ss_passives_low  | -3.21    | 9.26  | 3.66    |
| ff_passives_high | -0.55    | 8.98  | 4.90    |

Every crossing meets detect_error from 300 to 500 mV (worst -4.08% at
ss_passives_low and 500 mV, +3.40% at fs_hot and 300 mV), function,
hf_vs_lf, settle_rise and settle_fall, drift, startup, and keeps 50 mV of
headroom, 55 degrees of phase margin and 54 dB of OTA gain. The slowest rise
is 226 ns at fs_hot, against 250 ns. The drift bench sweeps temperature
itself, so its crossings differ only in process and supply. Only the stretch
row stretch_200mv misses, at the three hot crossings at 1.62 V (up to 14.56%
at fs_hot), as it does at fast and ff_passives_high.

Against the previous record (commit 64765cb: rectifier and OTA drawn, bias
cell and followers schematic, wiring between cells estimated), the macro reads
0.13 to 0.16% of A lower at the cold crossings' 500 mV point and 0.32 to
0.36% lower at the hot crossings' 300 mV point, which moves the worst points
of detect_error from -3.92% and +3.76% to -4.08% and +3.40%. The slowest rise is unchanged at 226 ns, the
least phase margin moved from 69.6 to 69.9 degrees, the least OTA gain from
66.6 to 66.8 dB at fs_hot, the least headroom from 75 to 74 mV at sf_cold, and
the longest start-up from 4.80 to 5.02 us at fs_hot.

Before the rectifier and OTA were drawn, detect, settle and loop were run at
the crossings on the schematic of commit 1c519d9, and read -3.56% to +3.82%
with a slowest rise of 245 ns at ff_passives_high. That case is
doc/failures/hold_node_approach.rst. Before the OTA had its second stage,
the level-shifted OTA read -6.37% at fs_hot and 400 mV
(doc/failures/fs_hot_crossing.rst).

Not run at the crossings: the offset bench (mismatch, typical corner only)
and detect_dc.
