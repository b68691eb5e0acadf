# Load pole at 700 MHz is out of reach

We could not place the dominant pole of the load at 700 MHz with R_L at 250 ohm. The 1 pF bench load sits behind R_f (70 ohm), and at IF it loads out_p and out_n directly, so even with no C_L and no switch capacitance the time constant is about (250 + 70) ohm x 1 pF = 320 ps, a pole near 500 MHz.

We kept C_L at about 100 fF per side to filter the LO at out_p and out_n and measured the droop instead of the pole. From 1 MHz to 80 MHz IF it is 0.13 dB at tt and 0.16 dB at ss_cold, which fits the 0.5 dB limit with the input share of about 0.1 dB. The effective pole is about 460 MHz at tt. Reaching 700 MHz would need a lower R_L (less gain) or a smaller load capacitance.
