# Load droop over its 0.15 dB share at ss_cold

The drawn load misses its own droop row at ss_cold. `signoff sim signoff/tidmix_load.toml load_droop --corner ss_cold` gives 0.160 dB from 1 to 80 MHz on the extracted block, against the 0.15 dB that the plan gives the load. The schematic, now without its 5 fF wire loads, reads 0.151 dB at the same corner (`--schematic`), so it misses too. At tt and ff_hot the extracted block reads 0.129 and 0.099 dB.

Most of the roll-off is the 1 pF IF bench load behind R_f and R_L. At ss_cold R_L and R_f are at their high corner, about 350 ohm together, and their pole with 1 pF sits near 460 MHz. C_L adds only a little, and the layout adds about 16 fF from each output to vss, 5.6 fF to vdd and 7 fF between out_p and out_n. The first layout had 13 fF between the outputs, because the out_n straps of R_L crossed the out_p bus at their full 4 um width, and it read 0.163 dB.

We necked every strap down to 0.8 um where it crosses the other side's bus, which brought the coupling to 7 fF. The sizes were left alone. In what-if runs at ss_cold on copies of the schematic (`signoff sim` with `--schematic`), C_L at 5.5 x 5.5 um reads 0.143 dB, which leaves too little room for the 0.009 dB that extraction adds. Three R_f units per side (about 47 ohm) read 0.134 dB, which would hold the row with the layout's parasitics, at the cost of a weaker LO filter at if_p and if_n.

The row stays missed at ss_cold on the extracted block until R_f or R_L is changed.
