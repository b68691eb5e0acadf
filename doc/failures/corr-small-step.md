# Correction step too small with a 2.2 um coupling capacitor

With a 2.2 um square MIM coupling capacitor per unit (about 11 fF) and a 60 kohm unit bias resistor, one unit step of tidmix_corr came to 0.030 % of the IM2 of a 100/0.15 um nfet_01v8 at 3 mA, short of the 0.039 % that a full scale of 1.2 % needs. The gate of each unit saw only about 59 % of the input swing, because the squarer gate and wire load (about 7.6 fF per unit pair) was large against the capacitor.

The resistor was also too low. It put a shunt of about 4 kohm (0.24 mS) on `gate` at 2.4 GHz, which loads the input match.

The fix raised the coupling capacitor to 2.8 um square (about 17 fF per unit) and the unit bias resistance to about 120 kohm. The step is now 0.040 % and the shunt about 6 kohm, while the capacitance on `gate` stays under 0.2 pF (169 fF).

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
