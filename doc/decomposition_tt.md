# IM2 of each sample at tt

This page is written by `make decomposition CORNER=tt` and is not edited by hand. Run: commit 09d6ad8 with its first-cut LO buffer, started 2026-12-25 15:02 UTC, on the extracted core, code 0, seeds 1 to 8.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads 3.90 uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = 8185 V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is -0.51 uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at 483 MHz from the load alone.

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | lobuf mismatch off (uV) | switch mismatch off (uV) | load mismatch off (uV) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 77.49 | 80.44 at -3 | +34.3 | 3.39 | 76.20 | 77.99 | +81.96 | +34.0 | -0.36 |
| 2 | 1.81 | 2.12 at -37 | +67.1 | 4.78 | 2.60 | 2.20 | +0.23 | +60.3 | -6.76 |
| 3 | 6.01 | 3.26 at -157 | +56.6 | 1.54 | 9.00 | 4.21 | -0.34 | +60.4 | +3.81 |
| 4 | 5.84 | 8.40 at -5 | +56.6 | 4.53 | 4.90 | 7.58 | +9.67 | +52.1 | -4.58 |
| 5 | 30.40 | 27.24 at +175 | +42.2 | 3.65 | 30.40 | 31.92 | -28.53 | +42.7 | +0.48 |
| 6 | 8.54 | 5.17 at +176 | +53.6 | 2.73 | 12.46 | 6.62 | -7.90 | +53.0 | -0.60 |
| 7 | 28.15 | 24.96 at +174 | +42.9 | 7.66 | 28.08 | 23.46 | -30.53 | +42.1 | -0.75 |
| 8 | 21.36 | 18.38 at -180 | +45.7 | 1.19 | 19.86 | 26.00 | -19.04 | +46.5 | +0.71 |

The chain's worst sample here is seed 1 (+34.3 dBm) and the model's is seed 1 (+34.0 dBm). Of the 4 samples below +50 dBm on the chain, none misses the chain by more than 1.5 dB, and none lies on the other side of +50 dBm in the model.
