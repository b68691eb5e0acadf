# Beta multiplier with a shunted diode

We first tried to get a threshold-referenced current from the beta multiplier itself, with a res_high_po (w=1, l=40) from the diode node nbias to vss. The operating point came out at about 2.9 mA in M_gm at all three corners. At tt, where we looked into it, this was only because the start-up device stayed on and supplied about 44 uA, while the diode carried 1 uA and the four wide devices 4 uA.

The cause is that the shunt takes most of the branch current, so the wide devices would have to carry far more current than the diode at a lower gate-source voltage, and the loop has no operating point of its own. The start-up sense device (1/0.5) at nbias = 0.63 V could not pull its node low either.

The fix was to leave the beta multiplier as a plain constant-gm core and build the threshold-referenced current in a separate loop fed from it. The start-up bench prints the start-up branch current, so this case now reads as a failure.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
