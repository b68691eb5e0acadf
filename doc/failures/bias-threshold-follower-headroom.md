# Threshold reference with a source follower

The textbook threshold-referenced source puts the sense device's gate on top of the resistor and drives the resistor through an NMOS source follower whose gate is the sense device's drain. With sense fingers of 1.65/0.15 and a follower of 2 x 4/0.5, the sense drain sat at the supply at tt (1.80 V) and at ss_cold (1.71 V), so the loop was open and the replica ran at 0.14 V of overdrive at ss_cold.

The cause is headroom. The drain has to hold the sense device's gate voltage plus the follower's gate-source voltage with body effect, about 1.7 V at ss_cold. PMOS units of 5/1 also needed about 1.4 V of gate-source voltage at 32 uA.

The fix was a second inversion (an NMOS common-source stage into a PMOS diode) and a PMOS source feeding the resistor, so the sense drain only has to reach one gate-source voltage. PMOS units went to 8/0.5 for headroom, and a 0.8 pF MIM capacitor on the sense node sets the dominant pole.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
