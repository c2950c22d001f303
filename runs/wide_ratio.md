# Width ratio of the wide-range mode

The wide mode's ratio was checked with the model's own fits before the
rectifier was redrawn: the model_sweep bench, fitted with wide high, at tt,
slow and fast, on the leaves' schematics (the rectifier's layout did not yet
hold the switched fingers), with M2 of four fingers of 5/0.5 um beside M1's
twenty, W1/W2 = 5. Commands, at commit a46bd98:

    signoff sim runs/model_sweep.toml model_sweep --corner CORNER --schematic \
        --at amp=0.4 --at freq=2.4e9 --at wide=1

The model's detection error, % of A:

| Amplitude (mV) | tt | slow | fast |
|---:|---:|---:|---:|
| 50 | 54.88 | 37.26 | 73.64 |
| 75 | 21.28 | 11.95 | 31.64 |
| 100 | 7.38 | 1.94 | 13.60 |
| 125 | 0.54 | -2.81 | 4.44 |
| 150 | -3.19 | -5.30 | -0.69 |
| 175 | -5.37 | -6.71 | -3.77 |
| 200 | -6.70 | -7.53 | -5.69 |
| 225 | -7.53 | -8.01 | -6.94 |
| 250 | -8.06 | -8.29 | -7.77 |
| 275 | -8.39 | -8.44 | -8.31 |
| 300 | -8.60 | -8.52 | -8.68 |
| 325 | -8.72 | -8.54 | -8.92 |
| 350 | -8.78 | -8.52 | -9.07 |
| 375 | -8.79 | -8.48 | -9.16 |
| 400 | -8.78 | -8.43 | -9.20 |
| 425 | -8.75 | -8.36 | -9.22 |
| 450 | -8.71 | -8.29 | -9.20 |
| 475 | -8.65 | -8.21 | -9.18 |
| 500 | -8.59 | -8.13 | -9.13 |
| 525 | -8.52 | -8.06 | -9.08 |
| 550 | -8.45 | -7.98 | -9.03 |
| 575 | -8.38 | -7.90 | -8.97 |
| 600 | -8.30 | -7.82 | -8.90 |

Within 1 dB (-10.9 % to +12.2 %) up to 600 mV, and the most negative error from 200 mV up:

| Corner | Within 1 dB (mV) | Most negative error (%) |
|---|---|---|
| tt | 91 to 600 | -8.79 (375 mV) |
| slow | 75 to 600 | -8.54 (325 mV) |
| fast | 104 to 600 | -9.22 (425 mV) |

W1/W2 = 5 is kept. Its most negative error, -9.2 % at fast, leaves 1.7
points to the band's lower edge. At 120 mV, the wide rows' lowest amplitude,
the curve reads about +1.9, -1.9 and +6.2 % at tt, slow and fast
(interpolated between 100 and 125 mV), 6 points inside the upper edge. The
fingers come in whole units of 5 um, so the neighbouring ratios are 6.7
(three fingers) and 4 (five). The output moves by the replica's offset per
decade of ratio, 108.5 mV at fast, so a ratio of 4 lowers it a further
10.5 mV, -11.7 % at fast and 425 mV, outside the band, while 6.7 raises it
13.6 mV, about +17 % at fast and 120 mV.
