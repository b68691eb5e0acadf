# LO crossing under 1.1 V at ss_cold

The first LO buffer had a plain balanced third stage (4/8 um) and a last stage of 4 um nfet and 16 um pfet. At ss_cold (1.71 V) gp and gn crossed at 1.098 V in the worst LO period, and the tail fell to 0.17 V at the peaks of the large two-tone (800 uA per tone into the tail), below the 0.3 V that M_gm needs.

The skew of the last stage alone was too weak once the supply dropped to 1.71 V and the pfet slowed down at -40 C. We raised the last stage to 3 um nfet and 20 um pfet. The crossing is now 1.33 V or more at ss_cold and the tail stays above 0.5 V.

The figures in this note come from schematic simulations made while the block was first designed. No make target reruns them.
