# Switch mismatch overstated tenfold in the seed choice

The first offset table turned the switch pair's current split s, with both gates high, into skew as s times a quarter LO period. That treats the split as if it held through the whole LO cycle. In fact the switches commutate fully, and a threshold offset only moves the crossing by the offset over the gate edge rate. In the first iip2 run at tt (`signoff sim signoff/tidmix.toml iip2 --corner tt`, schematic) the switch terms reached 2.2 ps against 0.3 ps for the LO buffers, so the switches chose the IIP2 seed almost alone. The buffer terms also came in 33 fs steps, because the whole four-stage chain switched inside one 2 mV sweep step.

The split is now taken back to a gate offset of 2 s / (gm / Id), from the operating point of one switch finger, and divided by the bench LO's edge rate, like the buffer trip points. The trip points are read at the second stage's output, where two stages leave a slope that interpolates well. tests/test_selection.py checks both conversions for size and sign. In the CI run (`signoff run signoff/tidmix.toml`) the switch terms stay under 0.09 ps and the buffer terms reach 0.30 to 0.36 ps over the three corners, and the bench picks seed 14 at every corner.
