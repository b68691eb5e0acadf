# DC offset sweep fell back to gmin stepping at every point

The first offset table swept the LO input from 0 to vdd in fine steps and was far too slow for the CPU budget. With the kit's compatibility mode on (ngbehavior=hsa, which the sign-off run sets for sky130 and which the mismatch draw needs), every point of a DC sweep with the bias start-up devices in circuit lost the previous solution and converged only through gmin stepping, at about 0.1 s a point. The offset logs of each IIP2 bench run show one gmin stepping for every point.

We now sweep coarsely (20 mV) to find where the second stage of each buffer chain crosses vdd/2, and then sweep 12 mV either side of each crossing in 2 mV steps and interpolate. In the CI run (`signoff run signoff/tidmix.toml`) the 30 seeds took about 6 minutes of each IIP2 bench, against 5 minutes for the whole bench in the plan. In a one-off DC run at tt (schematic, not kept), a `.nodeset` on the bias nodes cut the fallbacks from 21 to 7. Its values depend on the corner, so we left it out.
