# Droop at ss_cold from the MIM corner

The droop row missed at ss_cold after the first attempt (Lg cut from 7 to 6.3 nH): 0.87 dB in the CI run of the first cut, against 0.5 dB. C_ex and C_B are MIM capacitors and make most of the input capacitance, and the kit moves MIM by about 11 % between its low and high corners (2.0 fF/um² typical, 2.23 at high, 1.78 at low). So the input peak moved from 2.44 GHz at tt to 2.32 GHz at ss_cold and 2.56 GHz at ff_hot, and at ss_cold its 0.50 dB of RF tilt added to the load's roll-off. Drawing the transconductor made it worse: the extracted gate carries about 70 fF more, and `make split` put the tt peak at 2.34 GHz with 0.44 dB of tilt (0.84 dB at ss_cold).

The second attempt moved the peak above the band, so that a rising RF response offsets the IF roll-off at every corner, with Lg at 5.8 nH on the schematic transconductor and R_f cut from 70 to 47 ohm. `signoff sim signoff/tidmix.toml droop` on a copy (schematic transconductor, extracted LO buffer, switch and load) gave 0.22 dB at ss_cold and 0.23 dB at ff_hot, where the gain rises by that much. It met the row, but S11 at ff_hot read -9.6 dB, short of the -10 dB that the plan keeps at the worst corner, because the peak sat near 2.66 GHz there.

The third attempt lowers the input Q, so the same MIM shift moves the response less. C_ex goes from 15.1 to 17 um square (about 0.6 pF), Ls from 1.2 to 1.6 nH to keep the real part near 50 ohm, and Lg to 4.5 nH, which puts the peak near 2.5 GHz at tt. C_L goes from 7 to 6 um square and R_f stays at 47 ohm, which brings the load's own droop at ss_cold from 0.160 to 0.145 dB. The cost is about 1.5 dB of gain. `signoff sim signoff/tidmix.toml droop` on a copy with the transconductor, LO buffer, switch and load extracted gave 0.055 dB at tt, 0.191 dB at ss_cold and 0.073 dB at ff_hot, with 14.1, 15.2 and 12.6 dB of gain at 1 MHz. `make split` on the same circuit gives S11 of -12.3, -13.6 and -10.6 dB at 2.4 GHz.

The lower gate swing also lowers the fifth-order product that lands on the IIP2 bench's 20 MHz bin (see the failure note "Fifth-order product in the IM2 bin"): without mismatch it fell from 7.7 to 3.4 uV at -25 dBm per tone (schematic, tt).

Most of that margin went once the whole core was drawn. In the CI run of commit d47f866, with all five core blocks extracted, the droop read 0.21 dB at tt, 0.46 dB at ss_cold and 0.09 dB at ff_hot. `make split CORNER=ss_cold` on the same circuit puts the input peak at 2.34 GHz with 0.30 dB of RF tilt and the load at 0.146 dB. Between those runs the correction array was drawn and R_B moved to the generator's 1.41 um width, and we have not run them apart. The row is met with 0.04 dB to spare at ss_cold.

The 10 ps step cap of the droop deck read that figure 0.05 dB low (failure note "Droop bench read 0.05 dB low at its 10 ps step cap"), and at a 5 ps cap the droop at ss_cold was 0.51 dB, a miss. The fourth attempt moves the input peak back up with Lg from 4.5 to 4.35 nH. AC runs of `make split` on a copy for Lg of 4.0, 4.2, 4.3, 4.35 and 4.5 nH traded the RF tilt at ss_cold (-0.05, 0.09, 0.16, 0.19 and 0.30 dB) against S11 at ff_hot (-8.6, -9.3, -9.7, -9.9 and -10.5 dB). We took 4.35 nH, which keeps S11 within 0.2 dB of the plan's -10 dB at ff_hot and leaves about 0.1 dB of droop margin. A 5 ps run at ss_cold on that copy gave a droop of 0.404 dB (15.74 dB at 1 MHz, 15.34 dB at 80 MHz), and the transconductor's own S11 row reads -10.12 dB at ff_hot (`signoff sim signoff/tidmix_gm.toml gm_ac`).
