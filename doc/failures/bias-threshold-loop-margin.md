# Threshold loop with a shunt capacitor

The threshold loop in tidmix_bias was first compensated by a 0.8 pF MIM capacitor from the sense node to vss. Its loop gain, broken at the gate of xvt_invert, crossed 0 dB at 148 MHz with a phase of -174 degrees at tt, so the margin was about 6 degrees. After a 50 mV supply step, vb_gm dipped 3 mV below its starting value before it recovered.

The cause is that the sense node was not dominant enough. The PMOS diode node and the resistor node have poles in the tens of MHz, and moving them down would have taken a capacitor of over 10 pF. A Miller capacitor alone stopped at about 45 degrees, limited by its right-half-plane zero.

The fix is a 1.8 pF Miller capacitor from the sense node to vt with a 5 kohm res_high_po in series. The crossover is at 12 to 13 MHz, with 79 to 92 degrees of margin over tt, ss_cold and ff_hot, and after the same supply step vb_gm no longer dips below its starting value.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
