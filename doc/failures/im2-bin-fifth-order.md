# Fifth-order product in the IM2 bin

The first cut's trim stopped at about +55.5 dBm at tt and the IIP2 seed, whatever the code. The residual lay nearly at right angles to the array's weights, grew faster than the square of the tone level, and was much smaller with the tones 40 MHz apart. It looked like a memory below 20 MHz that the AC-coupled squarers do not share.

We looked for that memory with diagnostic copies of tidmix_top at tt, seed 14, code 0, all on the schematic (`python3 -m tidmix.memory`, the lower tone at LO + 60 MHz, the upper one at a 20 or a 40 MHz beat). Holding vb_bleed, vb_gm or vb_sq with 1 uF moved nothing (output at the beat within 2 %, phase within 1 degree). Disconnecting the array's outputs moved nothing. Driving the switch gates from ideal pulses in place of the LO buffers took the output at 20 MHz from 30.4 to 11.2 uV but left only 1.5 uV at 40 MHz. The same deck without mismatch still gave 7.7 uV at 20 MHz (7.7 uV again with a 1 ps step cap, so it is not numerical) and 1.5 uV at 40 MHz.

The cause is not memory. With the bench's tones at LO + 60 and LO + 80 MHz, the fifth-order product 3 f1 - 2 f2 falls exactly at LO + 20 MHz and comes down on the 20 MHz bin with the full conversion gain, without any mismatch. The specification's bench reads IM2 in that bin, so the product adds to every transistor IIP2 figure at the 20 MHz beat, and the trim cannot cancel it, since it has the phase of a fifth-order term. Taking the run without mismatch off the seed-14 run leaves the IM2 that mismatch makes: 28.3 uV at 175.4 degrees at the 20 MHz beat and 29.0 uV at 173.2 degrees at 40 MHz, relative to the gate tones, or within 0.2 degrees of each other once the load's own phase is taken out. The IM2 itself has no memory to mend.

The fix lowers the product at its source, the swing on the transconductor gate. The lower input Q of the third droop attempt (see the failure note "Droop at ss_cold from the MIM corner") takes about 1.5 dB off the gate swing, and the product without mismatch fell from 7.7 to 3.4 uV, a floor of +61.9 dBm instead of +56.2 dBm (schematic, tt, seed 0). `make im2-phase` reruns the phase against the beat, with each beat also run without mismatch and taken off.

`make im2-phase` on the final input network (schematic, tt, seed 14, code 0, each beat also run without mismatch and taken off) gives the IM2 that mismatch makes as 0.0135, 0.0137, 0.0137, 0.0134 and 0.0139 per volt at beats of 1, 5, 10, 20 and 40 MHz, at -179.7, -179.4, +180.4, +178.1 and +179.1 degrees once the load's own phase is taken out. That is a spread of 2.5 degrees and 4 % over the whole range, so the trim holds from the close-spaced 1 MHz beat to 40 MHz. The run without mismatch gives 0.0039 per volt at the 20 MHz beat, the fifth-order product, and at most 0.0011 per volt at the other beats, where no such product lands.

With that circuit the trimmed IIP2 at tt reaches the plan's +60 dBm on the schematic: `make iip2-schematic` read +50.2 dBm untrimmed and +60.4 dBm with code -2 at seed 14. On the extracted core the IIP2 bench picks seed 2, whose IM2 from mismatch at tt is smaller than the product, so the CI run of d47f866 kept code 0 at +67.2 dBm.
