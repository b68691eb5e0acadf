# KLU refuses the noise deck

To save CPU time in CI, `.options klu` was added to the plain decks that run the whole chain (chain, droop, noise). In `signoff sim signoff/tidmix.toml noise --corner tt` (commit 6f1aa5b) ngspice stopped with "Noise simulation is not (yet) supported with 'option KLU'" and the nf row had no value.

The noise deck stays on ngspice's default sparse solver; the chain and droop decks keep KLU, which gave the same gain (14.3975 dB) and power (8.973 mW) at tt as the default solver in the CI run of e04e5b7.
