# IM2 of each sample at ss_cold

This page is written by `make decomposition CORNER=ss_cold` and is not edited by hand. Run: commit 75494ce-dirty, 2026-12-25 21:56 UTC, on the extracted core, code 0, seeds 1 to 8.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads 4.25 uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = 1.073e+04 V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is -0.47 uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at 433 MHz from the load alone.

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|
| 1 | 4.13 | 7.38 at -151 | +60.5 | +8.78 | +53.0 | -7.50 |
| 2 | 6.18 | 10.18 at -164 | +57.2 | +9.78 | +52.4 | -4.79 |
| 3 | 12.65 | 9.39 at +49 | +50.8 | -11.31 | +51.4 | +0.55 |
| 4 | 19.72 | 23.37 at -151 | +46.7 | +25.08 | +44.6 | -2.18 |
| 5 | 34.77 | 30.95 at +29 | +41.8 | -30.51 | +43.0 | +1.18 |
| 6 | 13.35 | 9.61 at +35 | +50.5 | -12.94 | +50.4 | -0.09 |
| 7 | 49.43 | 52.93 at -146 | +38.7 | +50.21 | +38.5 | -0.12 |
| 8 | 50.63 | 47.06 at +36 | +39.0 | -49.80 | +39.2 | +0.19 |

The chain's worst sample here is seed 7 (+38.7 dBm) and the model's is seed 7 (+38.5 dBm). Of the 4 samples below +50 dBm on the chain, one misses the chain by more than 1.5 dB (seed 4), and none lies on the other side of +50 dBm in the model.
