# Correction segments out of weight from bias resistor capacitance

In the first cut of tidmix_corr each segment's bias resistor was the unit resistor (250 kohm, res_high_po 0.35 um wide) shortened by the segment size, so the RC of every segment gate was meant to be the same. At tt the single unit gave 17.4 nA of IM2 at 20 MHz while segment 4 gave 26.9 nA per unit, a 55 % error in the binary weights.

The cause is the poly-to-substrate capacitance of the resistor body. The 267 um unit resistor put about 4.7 fF on its own segment gate, against about 7.6 fF of squarer gate and wire load, while the 16 um resistor of segment 4 added almost nothing per unit. The extra load lowered the coupling ratio of the small segments only.

The fix keeps one length (120 um) for every bias resistor and scales the width with the segment (0.35 um per unit), so the parasitic capacitance scales with the segment like everything else on the node. The 0.35 um resistor has a narrow-width correction in the kit, so the unit resistor is made slightly longer (128.6 um) to keep its capacitance at exactly one unit. With the unit resistance cut to about 120 kohm, segment 4 came within 0.2 % of 16 units.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
