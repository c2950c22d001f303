# Crossing runs

These runs were made outside CI with `make crossings` (runs/crossings.sh,
which calls `signoff sim runs/crossings.toml BENCH --corner CORNER` for each
bench and crossing), at commit 64765cb. The rectifier and OTA are their
extracted layouts, and the bias cell and followers are schematics. The eighth
crossing, ff_passives_high, is now a corner of signoff/peaksense.toml and runs
in CI. Its figures below come from `signoff sim signoff/peaksense.toml BENCH
--corner ff_passives_high` at the same commit.

The first table gives detect's error in % at 2.4 GHz for each amplitude. The
200 mV column belongs to the stretch row.

| Crossing         | Process          | VDD  | Temp | 300 mV | 400 mV | 500 mV | 200 mV |
|------------------|------------------|------|------|--------|--------|--------|--------|
| ff_hot_lowv      | ff               | 1.62 | 85   |  3.20 | -0.46 | -2.26 | 12.48 |
| ss_cold_highv    | ss               | 1.98 | -40  | -0.63 | -2.64 | -3.60 |  4.58 |
| sf_hot           | sf               | 1.62 | 85   |  3.16 | -0.45 | -2.23 | 12.19 |
| sf_cold          | sf               | 1.62 | -40  | -0.77 | -2.80 | -3.77 |  4.48 |
| fs_hot           | fs               | 1.62 | 85   |  3.76 | -0.27 | -2.13 | 15.22 |
| fs_cold          | fs               | 1.62 | -40  | -0.66 | -2.72 | -3.69 |  4.76 |
| ss_passives_low  | ss, R and C low  | 1.62 | -40  | -0.90 | -2.95 | -3.92 |  4.41 |
| ff_passives_high | ff, R and C high | 1.98 | 85   |  3.33 | -0.25 | -2.01 | 12.29 |

The second table gives the 6 dB rise and fall at 100 MHz in ns, and the loop
bench's least headroom margin in mV, phase margin in degrees and OTA gain in
dB, each the worst over 300, 400 and 500 mV.

| Crossing         | Rise  | Fall  | Headroom | PM   | Gain |
|------------------|-------|-------|----------|------|------|
| ff_hot_lowv      |   197 |   372 |   89 | 75.5 | 77.3 |
| ss_cold_highv    |   148 |   332 |   79 | 73.5 | 84.4 |
| sf_hot           |   196 |   362 |   84 | 74.3 | 82.9 |
| sf_cold          |   147 |   322 |   75 | 76.2 | 83.6 |
| fs_hot           |   226 |   411 |   82 | 74.4 | 66.6 |
| fs_cold          |   176 |   351 |   81 | 76.6 | 79.1 |
| ss_passives_low  |   137 |   311 |   75 | 69.6 | 83.4 |
| ff_passives_high |   217 |   402 |   93 | 79.8 | 80.8 |

The third table gives the function bench's error at 400 mV in %, the worse of
2.4 GHz and 100 MHz, the drift from -40 to 85 C in mV, and the start-up time in
us, the worse of the two rails of VO.

| Crossing         | Function | Drift | Startup |
|------------------|----------|-------|---------|
| ff_hot_lowv      | -0.59    | 9.40  | 4.28    |
| ss_cold_highv    | -2.80    | 9.27  | 3.61    |
| sf_hot           | -0.56    | 9.34  | 4.17    |
| sf_cold          | -2.95    | 9.34  | 3.77    |
| fs_hot           | -0.40    | 9.72  | 4.80    |
| fs_cold          | -2.89    | 9.72  | 3.99    |
| ss_passives_low  | -3.09    | 9.47  | 3.36    |
| ff_passives_high | -0.41    | 9.14  | 4.71    |

Every crossing meets detect_error from 300 to 500 mV (worst -3.92% at
ss_passives_low and 500 mV, +3.76% at fs_hot and 300 mV), function,
hf_vs_lf, settle_rise and settle_fall, drift, startup, and keeps 50 mV of
headroom, 55 degrees of phase margin and 54 dB of OTA gain. The slowest rise
is 226 ns at fs_hot, against 250 ns. The drift bench sweeps temperature
itself, so its crossings differ only in process and supply. Only the stretch
row stretch_200mv misses, at the three hot crossings at 1.62 V (up to 15.22%
at fs_hot), as it does at fast.

Before the rectifier and OTA were drawn, detect, settle and loop were run at
the crossings on the schematic of commit 1c519d9, and read -3.56% to +3.82%
with a slowest rise of 245 ns at ff_passives_high. That case is
doc/failures/hold_node_approach.rst. Before the OTA had its second stage,
the level-shifted OTA read -6.37% at fs_hot and 400 mV
(doc/failures/fs_hot_crossing.rst).

Not run at the crossings: the offset bench (mismatch, typical corner only)
and detect_dc.
