# Shorter settling in the two-tone reads the IIP2 off

To make room in the CPU budget, the chain's two-tone was tried with 50 ns of settling in place of 100 ns (extracted core, code 0, scratch runs outside CI, circuits of 09d6ad8). At the specification's IIP2 seed the 50 ns runs read +65.9 dBm at tt, +50.1 dBm at ss_cold and +75.4 dBm at ff_hot, against +67.1, +49.7 and +76.1 dBm from the 100 ns runs of the CI run of 0e75564. At seed 1 at tt the two agree within 0.1 dB.

The IM2 at the IIP2 seed is small (2 uV at tt, 14 uV at ss_cold), so the part of the bias and gate network that is still settling at 50 ns moves the 20 MHz bin by a few tenths of a microvolt, which is 0.4 dB at ss_cold and more near the fifth-order floor. The plan allows a shorter run only where the IIP2 stays within 0.2 dB.

The two-tone keeps its 100 ns of settling. The CPU went into the one-tone runs instead (see "One-tone step").
