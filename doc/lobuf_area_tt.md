# LO buffer area against the one-tone shift at tt

This page is written by `make lobuf-area CORNER=tt` and is not edited by hand. Run: circuits of commit 09d6ad8 with the one-tone bench of b782d6d (3 ps), started 2026-12-25 15:42 UTC, on the extracted core with the schematic LO buffer in place of the drawn one, seeds 1 to 8.

Each variant scales the widths of the named stages of both chains (lobuf_2_34 doubles stages 3 and 4), with the junctions to match. The kit draws the same normalised mismatch for each device at a seed, so the variants differ only in the spread that the device area gives it.

| LO buffer | rms shift (uV) | largest (uV) | against unscaled (dB) | supply, LO only (mA) |
|---|---|---|---|---|
| lobuf_1 | 16.30 | 26.70 | +0.00 | 4.596 |
| lobuf_2_1234 | 10.73 | 16.47 | -3.63 | 5.351 |
| lobuf_2_34 | 16.99 | 29.87 | +0.36 | 5.172 |
| lobuf_2_12 | 14.10 | 28.85 | -1.26 | 4.756 |
| lobuf_4_12 | 13.58 | 30.09 | -1.59 | 5.053 |

Shifts per seed (uV):

| LO buffer | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| lobuf_1 | +17.82 | -24.05 | +4.09 | -3.15 | +26.70 | +12.41 | -2.64 | -18.15 |
| lobuf_2_1234 | +11.93 | -16.47 | +7.35 | -3.56 | +15.76 | +5.11 | -0.97 | -12.85 |
| lobuf_2_34 | +13.18 | -22.88 | +7.92 | +10.98 | +10.85 | +29.87 | -12.10 | -16.49 |
| lobuf_2_12 | +13.32 | -17.26 | -1.35 | -8.58 | +28.85 | +4.79 | +9.33 | -9.83 |
| lobuf_4_12 | +8.79 | -15.22 | -3.67 | -9.18 | +30.09 | +1.75 | +10.10 | -7.59 |
