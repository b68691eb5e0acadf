# Via1 enclosure errors in the first LO buffer layout

The first layout of tidmix_lobuf passed LVS but failed DRC in both decks. KLayout reported 8 errors of via.5a and 22 of m2.5 (metal enclosure of via1 on two adjacent edges), and Magic reported the same rules as met2.5 and via.5a at every via1 of the block.

Each via1 was painted as a bare 0.26 um contact with the wire drawn to exactly the same edge on at least one axis. Magic's contact already carries the 0.055 um enclosure all round, but the rule asks for 0.085 um on one pair of opposite sides, so a wire that stops at the contact's edge is 0.03 um short. The single-pfet stages were hit hardest, because their drain bar in metal2 is no longer than the via itself.

The layout script now draws every via1 through one procedure that adds 0.03 um of metal1 and metal2 on all four sides of the contact. The widened metal1 on the drain stripes still clears the source stripes by 0.165 um.

`signoff run signoff/tidmix_lobuf.toml --only drc,lvs` showed the errors on the drawn layout and passed after the fix, with zero errors in KLayout and Magic and an LVS match.
