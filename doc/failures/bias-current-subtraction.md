# Threshold current by subtraction

An open-loop version fed a copy of the beta multiplier current into a diode-connected sense device in parallel with a resistor, then subtracted a mirrored copy of the diode current from a larger copy of the feed, which leaves only the resistor's Vth/R current for the replica. The replica current was flat within 6 % over the three corners, but the bias drew 470 uA at tt and 660 uA at ff_hot, against 0.35 mA for the whole bias.

The cause is that the feed must exceed the resistor current at ss_cold, where the beta multiplier current is about 40 % lower than at tt, so at tt and ff_hot most of the mirrored current is subtracted and wasted.

The fix was the closed threshold loop, in which the resistor current is sourced directly and mirrored to the replica, and the bias draws 290 uA at tt.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
