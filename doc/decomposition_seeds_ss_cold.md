# IM2 of each sample at ss_cold

This page is written by `make decomposition CORNER=ss_cold` and is not edited by hand. Run: commit b782d6d-dirty, 2026-12-25 16:58 UTC, on the extracted core, code 0, seeds 1 to 8.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads 4.84 uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = 1.224e+04 V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is -0.34 uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at 433 MHz from the load alone.

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|
| 1 | 3.47 | 7.38 at -7 | +62.0 | +8.72 | +53.0 | -9.06 |
| 2 | 5.45 | 10.17 at -20 | +58.2 | +9.69 | +52.3 | -5.90 |
| 3 | 13.38 | 9.40 at -167 | +50.3 | -10.57 | +51.6 | +1.25 |
| 4 | 19.04 | 23.40 at -6 | +47.1 | +25.22 | +44.5 | -2.51 |
| 5 | 35.48 | 30.95 at +173 | +41.6 | -30.45 | +42.9 | +1.30 |
| 6 | 14.09 | 9.63 at +178 | +50.1 | -13.48 | +49.9 | -0.19 |
| 7 | 48.78 | 53.00 at -1 | +38.8 | +50.50 | +38.5 | -0.26 |
| 8 | 51.43 | 47.15 at +180 | +38.9 | -49.06 | +39.3 | +0.41 |

The chain's worst sample here is seed 7 (+38.8 dBm) and the model's is seed 7 (+38.5 dBm). Of the 4 samples below +50 dBm on the chain, 1 miss by more than 1.5 dB (seeds 4), and 1 sample lie on the other side of +50 dBm in the model (seeds 6).
