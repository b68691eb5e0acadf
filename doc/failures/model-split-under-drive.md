# Model optimistic at its worst sample

The model's 30-sample row is met, worst +38.3 dBm at seed 1 in the CI run of 0e75564, but a diagnostic run of the transistor chain at seed 1 (tt, extracted core, not part of CI) read +34.3 dBm, so the model is about 4 dB optimistic there. At seed 2, the IIP2 seed of the extracted deck, model and chain agree within 5 % of the IM2.

The transconductor's IM2 current is not the cause: the tail's IM2 from the held-drain run (17.6 uA) and from the chain's common-mode output (16.7 uA) agree. The split is. The model bench reads the split from a small 120 MHz current driven into the tail with no RF on the switches. With the -25 dBm tones present, the share of the tail's IM2 that reaches the output differentially at seed 1 is 1.6 times that figure, so the switches' imbalance grows with the RF swing on the tail.

There is no fix yet. Reading the split under full RF drive costs about as much as the IIP2 bench itself, which the CPU budget does not allow for 30 samples. The row keeps its margin (+38.3 dBm model against +28 dBm, and the chain's own +34.3 dBm at seed 1 also meets it), and the README states the model's error beside its figure.
