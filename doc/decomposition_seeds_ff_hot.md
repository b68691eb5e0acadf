# IM2 of each sample at ff_hot

This page is written by `make decomposition CORNER=ff_hot` and is not edited by hand. Run: commit 6f1aa5b, 2026-12-25 21:30 UTC, on the extracted core, code 0, seeds 1 to 8.

The chain's 20 MHz IM2 comes from the -25 dBm two-tone at 2.46 and 2.48 GHz. Without mismatch the same bin reads 2.48 uV, the fifth-order product 3 f1 - 2 f2, and the model's a5 = 2874 V/V^5 is fitted to it. A block's column is the chain with the kit's mismatch turned off inside that block alone, in the bench's own copy of the cells. The one-tone shift is the change of the differential output's mean when a -22 dBm tone at 2.46 GHz is added to the LO; without mismatch it is -0.42 uV, which the model's b2 leaves out. The model's IIP2 takes b2 from the shift, a5, its gain from the one-tone run and the output pole at 551 MHz from the load alone.

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|
| 1 | 11.78 | 12.82 at -148 | +50.1 | +11.72 | +50.4 | +0.26 |
| 2 | 6.20 | 7.59 at -161 | +55.8 | +9.14 | +52.6 | -3.20 |
| 3 | 2.13 | 2.23 at +98 | +65.1 | -0.66 | +63.4 | -1.69 |
| 4 | 9.73 | 10.86 at -152 | +51.7 | +11.24 | +50.7 | -1.03 |
| 5 | 9.00 | 7.30 at +25 | +52.3 | -9.97 | +51.0 | -1.29 |
| 6 | 2.14 | 2.66 at -159 | +65.1 | +0.18 | +63.8 | -1.24 |
| 7 | 10.82 | 11.56 at -142 | +50.7 | +8.61 | +52.8 | +2.16 |
| 8 | 15.23 | 14.20 at +41 | +48.1 | -12.58 | +49.4 | +1.32 |

The chain's worst sample here is seed 8 (+48.1 dBm) and the model's is seed 8 (+49.4 dBm). Of the 1 samples below +50 dBm on the chain, none misses the chain by more than 1.5 dB, and none lies on the other side of +50 dBm in the model.
