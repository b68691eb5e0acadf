# Droop bench read 0.05 dB low at its 10 ps step cap

The droop row read 0.46 dB at ss_cold in the CI run of commit d47f866, met against 0.5 dB. A gain-against-IF curve of the same circuit (nine tones, the same 10 ps cap) read 0.73 dB from 1 to 80 MHz at ss_cold, and its gains at tt and ff_hot sat about 0.1 dB below the droop deck's at every IF. Two decks of one circuit that disagree by 0.27 dB on the same figure cannot both be right.

The cause is the step cap. At 10 ps the integration error is not common to every tone, as the deck's comment had assumed, but depends on the waveform. With a 5 ps cap the two decks agree at ss_cold: 15.72 dB at 1 MHz in both, and 15.20 and 15.23 dB at 80 MHz. A 2 ps run of the droop deck gave 15.73 and 15.23 dB, a droop of 0.499 dB against 0.513 dB at 5 ps and 0.464 dB at 10 ps. All of these are `signoff sim` runs at ss_cold on copies with the five core blocks extracted and Lg at 4.5 nH, the circuit of d47f866. A least-squares fit with DC and drift terms moved the 1 MHz figure by at most 0.05 dB, so settling is not the cause.

The droop and gain decks now run at a 5 ps cap. Under the same load on the machine a 5 ps run took about as long as a 10 ps one (12 minutes), and a 2 ps run 22 minutes.

With the bench corrected, the true droop at ss_cold stood at 0.50 to 0.51 dB, so the design needed more margin. That is the fourth attempt in the failure note "Droop at ss_cold from the MIM corner".

## Tried again for the CPU budget

Two cheaper settings of the droop deck were run at ss_cold on the extracted core from the deck of the CI run of 843fe54 (scratch runs outside CI, one thread each, two at once), against that run's 0.4075 dB (5 ps cap, trapezoidal, 98 ns settle, KLU, 23.2 minutes):
- a 7 ps cap with 28 ns of settling: 0.4634 dB, the 1 MHz gain 0.13 dB high, in 14.5 CPU minutes;
- Gear integration at a 10 ps cap: 0.3108 dB, in 22.3 CPU minutes, no cheaper.

Both miss the 0.01 dB that the plan allows by far, so the droop keeps its 5 ps cap and trapezoidal integration.
