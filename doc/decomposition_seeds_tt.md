# IM2 of each sample at tt

This page is written by `make decomposition CORNER=tt` and is not edited by hand. Run: commit e607bd6-dirty, 2026-12-25 21:05 UTC, on the extracted core, code 0, seeds 1 to 8.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads 3.58 uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = 7481 V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is -0.63 uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at 483 MHz from the load alone.

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|
| 1 | 16.74 | 18.90 at -148 | +47.6 | +18.59 | +46.8 | -0.88 |
| 2 | 5.13 | 7.68 at -162 | +58.0 | +7.50 | +54.1 | -3.94 |
| 3 | 2.23 | 1.94 at +131 | +65.2 | +0.44 | +61.3 | -3.96 |
| 4 | 12.02 | 14.24 at -150 | +50.4 | +15.28 | +48.3 | -2.10 |
| 5 | 17.11 | 14.38 at +28 | +47.2 | -15.97 | +47.7 | +0.43 |
| 6 | 5.89 | 7.76 at -150 | +56.9 | +5.37 | +56.3 | -0.58 |
| 7 | 22.35 | 24.39 at -145 | +44.9 | +20.17 | +45.8 | +0.94 |
| 8 | 27.59 | 25.31 at +37 | +43.5 | -26.72 | +43.8 | +0.22 |

The chain's worst sample here is seed 8 (+43.5 dBm) and the model's is seed 8 (+43.8 dBm). Of the 4 samples below +50 dBm on the chain, none misses the chain by more than 1.5 dB, and one lies on the other side of +50 dBm in the model (seed 4).
