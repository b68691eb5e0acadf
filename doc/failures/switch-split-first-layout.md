# Switch pair split from the first layout

The first layout of tidmix_switch moved 0.070 % of the tail current from out_p to out_n at tt, against the 0.05 % that the imbalance budget allows the switches. In that layout every finger had its source on the left and its drain on the right, the out_p, tail and out_n trunks ran over the channels from top to bottom, and both gate trunks lay below the row.

Out_n picked up 0.5 fF more coupling to tail than out_p. The A fingers take both ends of the A B B A pattern, so the last one's drain faced a dummy's grounded strip where every other drain faced a source on the tail. The gp trunk also lay next to the out_n trunk and shielded gn from it (0.90 fF gp to out_n against 0.05 fF gn to out_p). When we deleted the out-to-tail capacitors from a copy of the extracted netlist, the split fell to 0.012 %.

We mirrored every second finger, so each drain faces a drain of the other side and each source faces a source. We also took the gp contacts and trunk to the top of the row and gn to the bottom, so the row is its own mirror image with out_p and out_n exchanged. The split is now 0.0011 % at all three corners. What remains comes from the two end fingers' gate straps running beside the dummies' ground straps, about 0.1 fF more on gp than on gn, which is 5 fs of delay behind the 50 ohm LO source.

Both figures come from `signoff sim signoff/tidmix_switch.toml switch_split --corner tt` on the extracted block (the schematic reads 0). The capacitor deletions were runs by hand on a copy of that deck, and no make target reruns them.
