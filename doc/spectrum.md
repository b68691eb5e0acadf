# Close-spaced spectrum

This page and spectrum.png are written by `make spectrum` and are not edited by hand. The run that wrote them is commit c0a336c-dirty, 2026-12-25 08:57 UTC, on the schematic at tt.

The model carries two blockers at LO + 4 and LO + 5 MHz, -25 dBm each (16.87 mV peak at the RF pin), and a wanted tone at LO + 1.5 MHz, -60 dBm (300.1 uV peak). The blockers' IM2 falls at 1 MHz. The sample is mismatch seed 14, the IIP2 seed of the schematic deck, at code 0 and at code -2, the code that the model chooses at the bench's 20 MHz beat.

![Close-spaced spectrum at code 0 and at the typical code](spectrum.png)

| figure | code 0 | code -2 |
|---|---|---|
| IM2 at 1 MHz | 12.249 uV | 0.718 uV |
| IIP2 at 1 MHz | +51.0 dBm | +75.6 dBm |
| gain of the wanted tone | 13.20 dB | 13.20 dB |

The model's b2 comes from transistor two-tones of the chain at code 0 at beats of 5, 20, 40 MHz, each run at the seed and without mismatch and subtracted. Referred to the gate, the fit gives b2_0 = -0.00682 V/V^2 at -0.6 degrees, and no memory: b2 stayed within 2.3 degrees and 4.1 % from 5 to 40 MHz, so b2_m is taken as 0 and f_m is undetermined. The 10 MHz beat was kept out of the fit as its check, and the fit misses it by 2.1 %. The bit weights come from the correction array alone, the gain and a_c from a run of the chain with a small and a large tone, and the output pole from the load alone, all fresh in this run.

The model's b2 and trim weights are real, so both are placed on the array's axis. The IM2 that mismatch makes lies -0.6 degrees off that axis, and the part at right angles (1.1 % of the untrimmed IM2) is left out of the model, so no code can cancel it and the trimmed IM2 at 1 MHz cannot fall below that share. The code itself is chosen with the 20 MHz phasor, which also holds the fifth-order product 3 f1 - 2 f2 that needs no mismatch. Mapped as in the trim bench (its quadrature held at the beat), the same code leaves 31.8 % of the untrimmed IM2 at 1 MHz.

| model parameter | value | unit |
|---|---|---|
| gain | 4.60321 | V/V |
| a_c | 0.407413 | V |
| f_out | 4.97552e+08 | Hz |
| b2_0 | 0.0215873 | V/V^2 |
| b2_m | 0 | V/V^2 |
| t_p1 | 0.0100926 | V/V^2 |
| t_n1 | -0.0101152 | V/V^2 |
| t_p2 | 0.0202062 | V/V^2 |
| t_n2 | -0.0202515 | V/V^2 |
| t_p4 | 0.0404097 | V/V^2 |
| t_n4 | -0.0405108 | V/V^2 |
| t_p8 | 0.0809321 | V/V^2 |
| t_n8 | -0.0809819 | V/V^2 |
| t_p16 | 0.161885 | V/V^2 |
| t_n16 | -0.161896 | V/V^2 |
