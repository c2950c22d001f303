# Crossing runs

These runs were made outside CI with `make crossings` (runs/crossings.sh,
which calls `signoff sim runs/crossings.toml BENCH --corner CORNER` for each
bench and crossing), on the circuit of commit a416487. Every bench simulates
the macro's extraction: the four drawn leaves and the top-level wiring between
them, flat. The loop bench builds the loop from the leaves' extractions with
the macro's top-level wiring on VO, S1 and S2. The eighth crossing,
ff_passives_high, is a corner of signoff/peaksense.toml and runs in CI. Its
figures below come from `signoff run signoff/peaksense.toml --release` at
commit 018c0f8, whose circuit is that of a416487. The run took 50 minutes with
four benches at a time, beside the release run.

The first table gives detect's error in % at 2.4 GHz for each amplitude. The
200 mV column belongs to the stretch row.

| Crossing         | Process          | VDD  | Temp | 300 mV | 400 mV | 500 mV | 200 mV |
|------------------|------------------|------|------|--------|--------|--------|--------|
| ff_hot_lowv      | ff               | 1.62 | 85   |   2.84 |  -0.74 |  -2.50 |  11.94 |
| ss_cold_highv    | ss               | 1.98 | -40  |  -0.93 |  -2.90 |  -3.84 |   4.17 |
| sf_hot           | sf               | 1.62 | 85   |   2.82 |  -0.71 |  -2.46 |  11.67 |
| sf_cold          | sf               | 1.62 | -40  |  -1.06 |  -3.05 |  -3.99 |   4.06 |
| fs_hot           | fs               | 1.62 | 85   |   3.35 |  -0.58 |  -2.40 |  14.46 |
| fs_cold          | fs               | 1.62 | -40  |  -0.98 |  -3.00 |  -3.96 |   4.31 |
| ss_passives_low  | ss, R and C low  | 1.62 | -40  |  -1.25 |  -3.25 |  -4.18 |   3.94 |
| ff_passives_high | ff, R and C high | 1.98 | 85   |   3.02 |  -0.49 |  -2.22 |  11.82 |

The second table gives the 6 dB rise and fall at 100 MHz in ns, and the loop
bench's least headroom margin in mV, phase margin in degrees and OTA gain in
dB, each the worst over 300, 400 and 500 mV.

| Crossing         | Rise  | Fall  | Headroom | PM   | Gain |
|------------------|-------|-------|----------|------|------|
| ff_hot_lowv      |   197 |   372 |   86     | 75.2 | 77.3 |
| ss_cold_highv    |   147 |   332 |   77     | 71.8 | 84.4 |
| sf_hot           |   196 |   372 |   81     | 73.8 | 82.9 |
| sf_cold          |   147 |   322 |   71     | 74.2 | 83.6 |
| fs_hot           |   235 |   411 |   83     | 74.4 | 66.8 |
| fs_cold          |   175 |   341 |   78     | 76.0 | 79.2 |
| ss_passives_low  |   136 |   302 |   72     | 69.2 | 83.4 |
| ff_passives_high |   217 |   411 |   90     | 78.7 | 80.8 |

The third table gives the function bench's error at 400 mV in %, the worse of
2.4 GHz and 100 MHz, the drift from -40 to 85 C in mV, and the start-up time in
us, the worse of the two rails of VO.

| Crossing         | Function | Drift | Startup |
|------------------|----------|-------|---------|
| ff_hot_lowv      | -0.82    | 9.42  | 4.47    |
| ss_cold_highv    | -3.01    | 9.31  | 3.99    |
| sf_hot           | -0.78    | 9.37  | 4.35    |
| sf_cold          | -3.15    | 9.37  | 4.06    |
| fs_hot           | -0.65    | 9.74  | 5.11    |
| fs_cold          | -3.13    | 9.74  | 4.26    |
| ss_passives_low  | -3.33    | 9.51  | 3.65    |
| ff_passives_high | -0.61    | 9.18  | 4.93    |

Every crossing meets detect_error from 300 to 500 mV (worst -4.18% at
ss_passives_low and 500 mV, +3.35% at fs_hot and 300 mV), function,
hf_vs_lf, settle_rise and settle_fall, drift, startup, and keeps 50 mV of
headroom, 55 degrees of phase margin and 54 dB of OTA gain. The slowest rise
is 235 ns at fs_hot, against 250 ns. The drift bench sweeps temperature
itself, so its crossings differ only in process and supply. Only the stretch
row stretch_200mv misses, at the three hot crossings at 1.62 V (up to 14.46%
at fs_hot), as it does at fast and ff_passives_high.

Against the previous record (commit 76b6d3a, the drawn macro before the
supply-rejection work), the cascodes on the followers' drains take 0.08 to
0.11% of A off the 500 mV point at the cold crossings, which moves the worst
point of detect_error from -4.08% to -4.18%. The slowest rise moved from 226
to 235 ns at fs_hot, the least phase margin from 69.9 to 69.2 degrees at
ss_passives_low, the least headroom from 74 to 71 mV at sf_cold, and the
longest start-up from 5.02 to 5.11 us at fs_hot. A first cut with native
4/0.8 cascodes (make crossings on the circuit of commit f59426e) kept only
36 mV of the cascode's own headroom at sf_hot, and the 1/0.9 device keeps
81 mV of least headroom there.

Before the rectifier and OTA were drawn, detect, settle and loop were run at
the crossings on the schematic of commit 1c519d9, and read -3.56% to +3.82%
with a slowest rise of 245 ns at ff_passives_high. That case is
doc/failures/hold_node_approach.rst. Before the OTA had its second stage,
the level-shifted OTA read -6.37% at fs_hot and 400 mV
(doc/failures/fs_hot_crossing.rst).
