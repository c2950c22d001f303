# Crossing runs

Run outside CI with runs/crossings.toml on the schematic netlists and benches
of commit 1683a9a, one command a line:

    signoff sim runs/crossings.toml detect --corner CORNER --at amp=0.4
    signoff sim runs/crossings.toml loop --corner CORNER

The table below gives detect's error at 400 mV and 2.4 GHz, and the loop
bench's least headroom margin, phase margin and OTA gain over 300, 400 and
500 mV.

| Crossing         | Process | VDD  | Temp | detect error (%) | Headroom (mV) | PM (deg) | OTA gain (dB) |
|------------------|---------|------|------|------------------|---------------|----------|---------------|
| ff_hot_lowv      | ff      | 1.62 | 85   | -1.96            | 89            | 60.4     | 26.2          |
| ss_cold_highv    | ss      | 1.98 | -40  | -2.06            | 79            | 57.7     | 38.8          |
| sf_hot           | sf      | 1.62 | 85   | -1.18            | 84            | 58.6     | 38.6          |
| sf_cold          | sf      | 1.62 | -40  | -2.46            | 75            | 59.7     | 36.2          |
| fs_hot           | fs      | 1.62 | 85   | -6.37 (missed)   | -18 (missed)  | 89.7     | 1.6           |
| fs_cold          | fs      | 1.62 | -40  | -2.72            | 81            | 59.6     | 38.2          |
| ss_passives_low  | ss, res and cap low  | 1.62 | -40 | -2.26 | 75       | 56.5     | 38.7          |
| ff_passives_high | ff, res and cap high | 1.98 | 85  | -1.65 | 93       | 61.3     | 32.7          |

fs_hot misses detect_error, and stands in signoff/pending as
crossing-fs-hot. Its cause and the attempts so far are in
doc/failures/fs_hot_crossing.rst. The other rows (settle, startup, drift) were
not run at the crossings yet.
