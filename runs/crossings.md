# Crossing runs

These runs were made outside CI with runs/crossings.toml, on the schematic
netlists and benches of commit 6c3377d, one command a line:

    signoff sim runs/crossings.toml detect --corner CORNER --at amp=0.4
    signoff sim runs/crossings.toml loop --corner CORNER
    signoff sim runs/crossings.toml devices --corner CORNER

The table below gives detect's error at 400 mV and 2.4 GHz in %, and the loop
bench's least headroom margin in mV, phase margin in degrees and OTA gain in
dB, each the worst over 300, 400 and 500 mV.

| Crossing         | Process              | VDD  | Temp | Error  | Headroom | PM    | Gain  |
|------------------|----------------------|------|------|--------|----------|-------|-------|
| ff_hot_lowv      | ff                   | 1.62 | 85   |  -0.25 |    89 |  74.4 |  77.9 |
| ss_cold_highv    | ss                   | 1.98 | -40  |  -2.14 |    79 |  78.2 |  84.4 |
| sf_hot           | sf                   | 1.62 | 85   |  -0.32 |    84 |  73.3 |  82.9 |
| sf_cold          | sf                   | 1.62 | -40  |  -2.62 |    75 |  79.7 |  83.6 |
| fs_hot           | fs                   | 1.62 | 85   |   0.24 |    88 |  73.1 |  68.8 |
| fs_cold          | fs                   | 1.62 | -40  |  -2.12 |    81 |  79.2 |  79.7 |
| ss_passives_low  | ss, res and cap low  | 1.62 | -40  |  -2.42 |    75 |  69.8 |  83.4 |
| ff_passives_high | ff, res and cap high | 1.98 | 85   |  -0.11 |    93 |  82.0 |  81.1 |

Every crossing meets detect_error at 400 mV and keeps 50 mV of headroom. The
first cut, with a PMOS level shifter in place of the OTA's second stage, read
-6.37% at fs_hot, where its stage-side pair device had -18 mV of margin
(doc/failures/fs_hot_crossing.rst).

Not run at the crossings yet: detect at 300 and 500 mV, and the function,
drift, settle, startup and offset benches.
