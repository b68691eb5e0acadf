# Segment weights spoilt by the gate buses of the first correction layout

The first layout of tidmix_corr passed DRC and LVS but missed its weight row by far. At tt the extracted block gave 7.17 nA of IM2 for segment 0 and 19.9 times that for segment 4, an error of 24.5 % against the 3 % that a monotonic 31-step scale allows.

That layout joined the units of each segment on one metal2 bus per segment, run from the segment's first column to a collector beside the resistor block, which sat above the capacitor row. A bus is as long as its segment is spread, not as large as its segment is, so segment 0 carried about 73 um of bus for one unit and segment 4 about 140 um for sixteen. The extraction gave 6.4 fF per unit from sq_gate0 to vss against 2.7 fF per unit for sq_gate4, which lowers the coupling ratio of the small segments, and the IM2 goes with its square.

We moved the resistor block beside the row, in the row's segment order, and gave every unit its own metal2 track from its resistor head across the whole array, in the same order. Each capacitor strap crosses every track and takes a via on each track of its own segment, which also joins the segment. Every unit now carries the same wiring, and the extraction gives 4.8 to 4.9 fF per unit to vss for segments 0 to 3. Segment 4 has 5.7 fF per unit, because its two tracks and two columns sit at the edges of the array.

`signoff sim signoff/tidmix_corr.toml corr_weight --corner tt` on the extracted block showed the 24.5 % error and gave 2.19 % after the fix. The schematic reads 0.19 % at tt.
