# CI over its CPU budget with the model in

The first whole CI run with the model, the register and the faults in (clean clone of 83c676a) passed every configuration but used 157 minutes of user CPU time, over the 150-minute budget, and 34.7 minutes of wall time. The model's 30 samples took about 36 CPU minutes, since each sample's chain run at a 2 ps step carried a second window with a -15 dBm tone to read a_c.

Compression moves the samples' wanted tones by under 0.1 dB at -25 dBm, so the samples now leave a_c out, and the model_gain bench still measures it at each corner. That halves each sample's chain run. The next clean-clone run (0e75564) took 148 CPU minutes and 31.7 minutes of wall time, within the CPU budget but 1.7 minutes over the 30-minute aim on 8 cores. The droop bench, which signoff starts about 9 minutes in, sets the wall time.
