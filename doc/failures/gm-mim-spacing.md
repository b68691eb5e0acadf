# MIM and metal3 spacing in the first transconductor layout

The first layout of tidmix_gm failed DRC in both decks on its metal3 and MIM rules. KLayout reported capm.2b (1.2 um between bottom plates), m3.3cd (0.4 um next to metal3 wider than 3 um) and m3.4 (via2 enclosure), and Magic the same places as capm.11, met3.3d and met3.4.

The C_ex bottom plate sat 1.05 um below those of C_B and 1.25 um from the edge of the C_B MIM, and the gate plate came 1.33 um from the edge of the C_ex MIM, where capm.11 asks for 1.34 um to metal3 of another net. The source plate is wider than 3 um and was drawn 0.34 um from the drain strap, and the gate plate ended 0.02 um past the via2 on each gate link.

We moved C_ex 0.52 um right and 0.5 um down and C_B 0.6 um up, lowered the via2 cuts on the source and drain bands so that the two metal3 straps clear each other by 0.4 um, and widened the gate plate to 8 um either side of the row centre.

`signoff run signoff/tidmix_gm.toml --only drc,lvs` on the drawn layout showed the errors and passed after the fix, with zero errors in KLayout and Magic.
