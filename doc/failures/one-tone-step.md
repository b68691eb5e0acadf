# One-tone step

The one-tone shift at seed 1 (tt, extracted core, scratch runs outside CI) read 81.8 uV with a 2 ps step cap, 81.0 uV at 3 ps and 77.9 uV at 4 ps, and the run without mismatch read -0.5 uV at 2 ps. At 4 ps the shift is 5 % low, 0.4 dB of IIP2, over the 0.2 dB that the plan allows for a cheaper run.

The step error comes from the LO edges inside the buffer, which are 15 to 35 ps long: at 4 ps each edge has too few points for the switching instants to be placed within the tenths of a picosecond that set the switching imbalance.

The one-tone benches run at a 3 ps cap, 1 % below the 2 ps figure (0.08 dB) for 20 % less CPU time. The settling stays at 20 LO periods: the shift at seed 1 still moved by 0.4 % between 18 and 20 periods, and by 2.4 % at 10 periods. The run without the tone is periodic at the LO once settled, so it stops after four more LO periods, which reads its mean within 0.2 uV of a 40-period window and saves 30 % of the pair.
