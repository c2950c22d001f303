# Crossing runs

These runs were made outside CI with runs/crossings.toml, on the schematic
netlists and benches of commit 1c519d9, one command a line:

    signoff sim runs/crossings.toml detect --corner CORNER
    signoff sim runs/crossings.toml settle --corner CORNER
    signoff sim runs/crossings.toml loop --corner CORNER
    signoff sim runs/crossings.toml detect_dc --corner fs_hot
    signoff sim runs/crossings.toml devices --corner CORNER

The first table gives detect's error in % at 2.4 GHz for each amplitude. The
200 mV column belongs to the stretch row.

| Crossing         | Process          | VDD  | Temp | 300 mV | 400 mV | 500 mV | 200 mV |
|------------------|------------------|------|------|--------|--------|--------|--------|
| ff_hot_lowv      | ff               | 1.62 | 85   |  3.00 | -0.43 | -2.10 | 11.74 |
| ss_cold_highv    | ss               | 1.98 | -40  | -0.28 | -2.23 | -3.14 |  4.74 |
| sf_hot           | sf               | 1.62 | 85   |  2.86 | -0.50 | -2.13 | 11.32 |
| sf_cold          | sf               | 1.62 | -40  | -0.88 | -2.71 | -3.56 |  3.92 |
| fs_hot           | fs               | 1.62 | 85   |  3.82 |  0.04 | -1.75 | 14.18 |
| fs_cold          | fs               | 1.62 | -40  | -0.20 | -2.22 | -3.17 |  5.05 |
| ss_passives_low  | ss, R and C low  | 1.62 | -40  | -0.53 | -2.51 | -3.43 |  4.58 |
| ff_passives_high | ff, R and C high | 1.98 | 85   |  3.06 | -0.29 | -1.92 | 11.51 |

The second table gives the 6 dB rise and fall at 100 MHz in ns, and the loop
bench's least headroom margin in mV, phase margin in degrees and OTA gain in
dB, each the worst over 300, 400 and 500 mV.

| Crossing         | Rise  | Fall  | Headroom | PM   | Gain |
|------------------|-------|-------|----------|------|------|
| ff_hot_lowv      |   224 |   500 |   89 | 72.5 | 77.9 |
| ss_cold_highv    |   165 |   450 |   79 | 73.4 | 84.4 |
| sf_hot           |   224 |   491 |   84 | 71.3 | 82.9 |
| sf_cold          |   164 |   439 |   75 | 75.0 | 83.6 |
| fs_hot           |   234 |   521 |   88 | 71.4 | 68.8 |
| fs_cold          |   174 |   459 |   81 | 75.8 | 79.7 |
| ss_passives_low  |   153 |   400 |   75 | 67.6 | 83.4 |
| ff_passives_high |   245 |   551 |   93 | 78.4 | 81.1 |

Every crossing meets detect_error from 300 to 500 mV (worst +3.82% at fs_hot
and 300 mV, -3.56% at sf_cold and 500 mV), settle_rise and settle_fall, and
keeps 50 mV of headroom and 55 degrees of phase margin. The rise at
ff_passives_high, 245 ns, is within 2% of its 250 ns limit, and the hot
crossings are the slowest, because the hold node's final approach scales with
UT. detect_dc at fs_hot, 50 mV either side of VB, reads +4.22% at 300 mV and
-1.74% at 500 mV.

Before the OTA had its second stage, the level-shifted OTA read -6.37% at
fs_hot and 400 mV (doc/failures/fs_hot_crossing.rst).

Not run at the crossings: the function, drift, startup and offset benches.
