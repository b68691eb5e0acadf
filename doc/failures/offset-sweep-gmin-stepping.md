# DC offset sweep fell back to gmin stepping at every point

The first offset table swept the LO input from 0 to vdd in fine steps and was far too slow for the CPU budget. With the kit's compatibility mode on (ngbehavior=hsa, which the sign-off run sets for sky130 and which the mismatch draw needs), every point of a DC sweep with the bias start-up devices in circuit lost the previous solution and converged only through gmin stepping, at about 0.1 s a point.

We now sweep coarsely (20 mV) to find where the second stage of each buffer chain crosses vdd/2, and then sweep 12 mV either side of each crossing in 2 mV steps and interpolate. One seed costs about 10 s at tt, so the table of 30 seeds stays near 5 minutes a corner. A `.nodeset` on the bias nodes cut the fallbacks by two thirds, but its values depend on the corner, so we left it out.
