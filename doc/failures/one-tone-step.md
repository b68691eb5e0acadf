# One-tone step

The one-tone shift at seed 1 (tt, extracted core, circuits of 09d6ad8, scratch runs outside CI) read 81.8 uV with a 2 ps step cap, 81.0 uV at 3 ps and 77.9 uV at 4 ps. The 3 ps cap looked safe there, 0.08 dB of IIP2, and the model's 30 samples first ran at 3 ps. Against the 2 ps runs of `make decomposition` it then read seed 5 at -24.1 uV instead of -28.5 uV, 16 % low and 1.5 dB of IIP2, and seeds 7 and 8 about 10 % low.

The step error comes from the LO edges inside the buffer, which are 15 to 35 ps long. With too few points on an edge the switching instants move by tenths of a picosecond, which is the size of the imbalance that makes the IM2, and how far they move depends on the sample's own offsets. One seed could not show it.

The one-tone runs went back to the chain's 2 ps cap. A pair of runs at seed 5 with the LO-only run cut to four LO periods after its settling read -28.57 uV, against -28.53 uV with a full 60 MHz window, so the shorter LO-only run stays and saves 30 % of the pair. The settling stays at 20 LO periods: at seed 1 the shift still moved by 0.4 % between 18 and 20 periods, and by 2.4 % at 10 periods.
