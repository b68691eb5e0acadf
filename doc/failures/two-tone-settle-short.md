# Shorter settling in the two-tone reads the IIP2 off

To make room in the CPU budget, the chain's two-tone was tried with 50 ns of settling in place of 100 ns (extracted core, code 0, scratch runs outside CI, circuits of 09d6ad8). At the specification's IIP2 seed the 50 ns runs read +65.9 dBm at tt, +50.1 dBm at ss_cold and +75.4 dBm at ff_hot, against +67.1, +49.7 and +76.1 dBm from the 100 ns runs of the CI run of 0e75564. At seed 1 at tt the two agree within 0.1 dB.

The IM2 at the IIP2 seed is small (2 uV at tt, 14 uV at ss_cold), so the part of the bias and gate network that is still settling at 50 ns moves the 20 MHz bin by a few tenths of a microvolt, which is 0.4 dB at ss_cold and more near the fifth-order floor. The plan allows a shorter run only where the IIP2 stays within 0.2 dB.

The two-tone keeps its 100 ns of settling. The CPU went into the one-tone runs instead (see "One-tone step").

## Read again on the present circuits

The CPU budget still did not hold, so the question was put again at the present IIP2 seed (seed 9, extracted core, circuits of e04e5b7, scratch runs outside CI). One 150 ns two-tone a case was read in 50 ns windows starting at 20, 30, 40, 50, 60, 80 and 100 ns:

| case | IIP2 from the window starting at 20 / 30 / 40 / 50 / 60 / 80 / 100 ns (dBm) |
|---|---|
| tt, code 0 | +39.86 / +39.90 / +40.04 / +39.72 / +40.02 / +39.92 / +39.76 |
| ss_cold, code 0 | +36.38 / +36.45 / +36.53 / +36.32 / +36.50 / +36.46 / +36.35 |
| tt, code -11 | +57.43 / +57.38 / +58.07 / +56.21 / +58.38 / +57.50 / +56.48 |

The gain was the same to 0.0001 dB in every window. The 20 MHz bin wanders by about 1 uV from one window to the next, with no trend from 20 to 100 ns, so what moved the seed-2 figures above was this wander on a 2 uV bin, not settling. At a seed with 41 uV (tt) and 67 uV (ss_cold) of IM2 it is 0.1 to 0.3 dB; on a trimmed residual of 5 uV it is about 1 dB whatever the window.

The chain's two-tone now settles 30 ns, where both code-0 figures are within 0.14 dB of the 100 ns window, and each two-tone costs about half as much. The correction array alone keeps 100 ns, since its runs cost little. A trimmed figure carries the wander of its few microvolts, about 1 dB, and the README says so beside it.
