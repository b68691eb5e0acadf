# Load pole at 700 MHz is out of reach

We could not place the dominant pole of the load at 700 MHz with R_L at 250 ohm. The 1 pF bench load sits behind R_f (70 ohm), and at IF it loads out_p and out_n directly, so even with no C_L and no switch capacitance the time constant is about (250 + 70) ohm x 1 pF = 320 ps, a pole near 500 MHz.

We kept C_L at about 100 fF per side to filter the LO at out_p and out_n, and hold the droop instead of the pole. `make split` runs tidmix_load alone with the IF bench load (schematic, equal and opposite currents into out_p and out_n), and gives 0.12 dB from 1 to 80 MHz at tt, 0.15 dB at ss_cold and 0.09 dB at ff_hot, an effective pole near 470 MHz at tt. That leaves about 0.35 dB of the specification's 0.5 dB for the input. Reaching 700 MHz would need a lower R_L (less gain) or a smaller load capacitance.
