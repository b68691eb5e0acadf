# Model low at seed 4, where the fifth-order product decides the bin

`make decomposition-seeds` on the present circuits (extracted core, code 0, commit 6f1aa5b; doc/decomposition_seeds_tt.md and doc/decomposition_seeds_ss_cold.md) put the model 2.10 dB below the transistor chain at seed 4 at tt (+48.3 against +50.4 dBm, so on the other side of +50 dBm) and 2.18 dB below it at ss_cold (+44.6 against +46.7 dBm), past the 1.5 dB that the model is held to.

Cause: at seed 4 the one-tone shift reads 1.0 uV (tt) and 1.7 uV (ss_cold) more than the chain's mismatch IM2, and in the chain the fifth-order product (3.6 and 4.3 uV without mismatch) takes a further 2.2 and 3.7 uV off the 20 MHz bin by its angle. The model's coefficients are real, so its fifth-order product lies at another angle against the mismatch IM2 and takes off much less. The miss grows as the mismatch IM2 shrinks towards the floor; at the samples that set the rows (seeds 7 and 8, 25 to 53 uV) the model is within 0.2 dB.

Fix: none yet. Both misses err low, on the safe side for an untrimmed row, and the trimmed rows take b2 from the chain's own code-0 phasor less the floor, not from the model. The miss stands in signoff/pending as model_floor_angle with its figures.
