# LO buffer mismatch sets the IM2 of every sample

With the first-cut LO buffer (first two stages 2/4 um) the model ranked seed 1 worst of the 30 at +34.0 dBm at tt, and the transistor chain read +34.3 dBm there (extracted core, circuits of 09d6ad8), 3 dB short of the +34 dBm that the plan aims at on every corner once ss_cold is counted.

`make decomposition` (doc/decomposition_tt.md) turned the kit's mismatch off inside one block at a time at seeds 1 to 8: with the LO buffer's off every sample fell to the 1 to 8 uV of the bin's floor, while the switches' or the load's moved it by at most 4 and 5 uV. The buffer's mismatch switches the transconductor's own IM2 current unevenly to the two outputs.

`make lobuf-area` (doc/lobuf_area_tt.md) scaled the buffer stage by stage: all four stages doubled took 3.6 dB off the rms one-tone shift for 0.75 mA, the last two alone nothing, the first two 1.3 dB for 0.16 mA. The first two stages are now 4/8 um, drawn as two fingers each. In the CI run of e04e5b7 the model's worst of 30 at tt is +38.4 dBm (seed 15) and the chain reads +39.0 dBm there; the slow and fast corners of that sample have not been run on the transistors yet.
