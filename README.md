# tidmix

tidmix is a 2.4 GHz zero-IF downconversion mixer on the SKY130 1.8 V devices. An inductively degenerated NMOS transconductor turns the RF pin voltage into current, a single-balanced NMOS switching pair driven by two CMOS inverter chains commutates it at the LO rate, and a resistive load with an RC low-pass turns it back into a differential baseband voltage. A pair of NMOS squaring arrays, set by a six-bit sign-and-magnitude trim word, injects an IM2 current equal and opposite to the one that mismatch leaks into the differential output. The trim is meant to lift the differential IIP2 past the specification's +50 dBm.

Every analog block is transistors, and the five blocks of the core (transconductor, switching pair, correction array, LO buffer and load) are drawn in Magic and simulated extracted in every row of the sign-off run. The bias and the two coils stay schematic: the coils are lumped models with a Q of 8 outside the drawn core, and the bias is not drawn yet. A baseband Verilog-A model (model/tidmix_model.va), with its parameters from block runs at the same corner and seed, chooses the trim code, and a six-bit serial register in SystemVerilog (logic/tidmix_trim.sv) holds it. The model reads each mismatch sample's IM2 from a one-tone shift of the transistor chain, ranks the 30 samples, and CI trims on the transistors both the specification's IIP2 seed and the sample that the model ranks worst. doc/datasheet.md is the datasheet.

## Block diagram

```
        Lg 4.35 nH (Q 8)          tidmix_gm                     tidmix_switch          tidmix_load
rf_in ──(coil)── rfg ──C_B 4 pF──┬── gate ── M_gm ── tail ──┬──┬── M_swp ── out_p ──┬── R_L 250, C_L 75 fF ── R_f 47 ── if_p
                                 │    │       │              │  └── M_swn ── out_n ──┤                          ── if_n
                 vb_gm ── R_B 5k─┘  C_ex 0.6 pF src ──(coil)─ vss  M_bleed (PMOS)  │
                   │                 └────────┘   Ls 1.6 nH (Q 8)  gp, gn          │
             tidmix_bias ── vb_sq, vb_bleed                          │             │
                                                             tidmix_lobuf ── lo_p, lo_n
                   gate ── C_c ── tidmix_corr ── out_p, out_n or vdd (drain-steered IM2 injection)
                                       │
                    trim0 .. trim5 ────┘
```

R_L is four 1 kohm units in parallel per side (250 ohm), and R_f is two 95 ohm units in parallel. The input network was retuned for the droop at ss_cold (see the failure note "Droop at ss_cold from the MIM corner"): a lower input Q keeps the MIM corner from moving the input peak across the band.

| block | schematic | layout | ports |
|---|---|---|---|
| tidmix_bias | circuits/tidmix_bias.spice | not drawn | vdd vss vb_gm vb_sq vb_bleed |
| tidmix_gm | circuits/tidmix_gm.spice | layout/tidmix_gm.tcl | rfg gate src tail vb vss |
| tidmix_coil | circuits/tidmix_coil.spice | lumped model, not drawn | a b (parameter l) |
| tidmix_lobuf | circuits/tidmix_lobuf.spice | layout/tidmix_lobuf.tcl | vdd vss lo_p lo_n gp gn |
| tidmix_switch | circuits/tidmix_switch.spice, written by circuits/gen/tidmix_switch.py | layout/tidmix_switch.tcl | out_p out_n gp gn tail vdd vss vb_bleed |
| tidmix_corr | circuits/tidmix_corr.spice, written by circuits/gen/tidmix_corr.py | layout/tidmix_corr.tcl | vdd vss gate vb_sq out_p out_n trim0 .. trim5 |
| tidmix_load | circuits/tidmix_load.spice | layout/tidmix_load.tcl | vdd vss out_p out_n if_p if_n |
| tidmix_top | circuits/tidmix_top.spice | not drawn as a whole | vdd vss rf_in lo_p lo_n if_p if_n trim0 .. trim5 |

The trim word is sign and magnitude. trim5 selects the output that receives the correction and trim4 to trim0 its size, so code 0 injects nothing. In every whole-chain run the trim pins sit at static levels, because the register holds its code while the mixer runs.

## Drawn blocks

Each layout script places the kit's device generators and draws straight wires, and says its matching pattern in its first lines. `make layout` writes build/layout/NAME.gds, and each block has a sign-off configuration of its own (signoff/NAME.toml, kind analog) with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, capacitance-only extraction and one row on the block alone at the three corners. `make layout-png` draws the pictures in doc/layout/.

| block | matching pattern | area | its own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| tidmix_gm | M_gm in one row of 30 fingers between dummies, C_B above the gate, C_ex beside it | 3329 um² | S11 of the transconductor and coils alone (gm_s11) | -10 dB at most | -11.68 dB | -13.13 dB | -10.12 dB |
| tidmix_switch | dummy, A B B A A B B A A B B A A B B A, dummy | 525 um² | systematic split of the tail current (switch_split) | 0.05 % at most | 0.0011 % | 0.0011 % | 0.0011 % |
| tidmix_corr | segments interleaved 4 3 4 2 4 3 4 1 ... with A and B side by side, one common centroid | 19045 um² | largest bit-weight error against the unit (corr_weight) | 3 % at most | 2.19 % | 1.68 % | 2.49 % |
| tidmix_lobuf | chain p above the shared vss rail, chain n its mirror image, first two stages two fingers each | 617 um² | LO crossing level at the switch gates (lobuf_crossing) | 1.1 V at least | 1.472 V | 1.422 V | 1.538 V |
| tidmix_load | R_L p n n p p n n p between dummies, R_f and C_L below | 2636 um² | the load's own droop to 80 MHz (load_droop) | 0.15 dB at most | 0.118 dB | 0.145 dB | 0.091 dB |

These figures come from the extracted layouts, in the CI run of commit 0e75564 on a clean clone (`bash .ci/run`, 2026-12-25), where each of the five configurations ended in SIGNOFF PASS, except the LO buffer's, which come from the CI run of e04e5b7 after its first two stages were doubled. The transconductor's row moved with Lg, which its bench carries too. The limits of the block rows are the plan's shares of the specification's budgets, not rows of the specification. The extracted unit weight of the correction array is about 29 % below the schematic's, because the drawn gate tracks load every squarer, so full scale is about 0.88 % of imbalance instead of 1.2 %.

The switching pair carries the planted layout fault: tests/faults/switch_finger_crossed.patch lands the drain of one p-side finger on the out_n trunk, and the LVS check of signoff/tidmix_switch.toml must fail on it.

## Results

Every figure below comes from one run of `signoff run signoff/tidmix.toml`, the run that CI makes, in the CI run of commit 843fe54 on a clean clone with an empty HOME (`bash .ci/run`, 2026-12-25), in which every row below was met and every configuration ended in SIGNOFF PASS. The five drawn blocks are simulated from their extracted layouts (capacitance only), and the bias and the two coils from their schematics. signoff labels these rows "met on the schematic" because two of the seven cells have no layout. The IIP2 rows run on the extracted core too, which is stricter than the schematic transistors that the specification names. The rows marked project row are the project's own, not the specification's; their figures at ss_cold and ff_hot come from make targets outside CI, as the bench column says. doc/datasheet.md was regenerated by `make datasheet` from that run; it names the run 843fe54-dirty, the dirt being the datasheet generator's sign fix of the next commit (failure note "Datasheet trim codes of the wrong sign"), through which no row passes.

| row | specification | tt | ss_cold | ff_hot | from | bench |
|---|---|---|---|---|---|---|
| conversion gain, small signal, 60 and 80 MHz | 10 dB at least | 14.40 dB | 15.38 dB | 12.85 dB | extracted core | chain |
| power with the LO running | 14 mW at most | 8.97 mW |  |  | extracted core | chain |
| untrimmed differential IIP2 at the IIP2 seed | +28 dBm at least | +39.9 dBm | +36.4 dBm | +42.6 dBm | extracted core | iip2 |
| gain of the -25 dBm two-tone record (function) | 10 dB at least | 14.46 dB | 15.52 dB | 12.89 dB | extracted core | iip2 |
| trimmed differential IIP2 at the IIP2 seed, the model's code | +50 dBm at least | +57.4 dBm (code -11) |  |  | extracted core | iip2_trim |
| untrimmed IIP2, worst of 30 samples | +28 dBm at least | +38.4 dBm (sample 15) | | | model | model |
| untrimmed IIP2, worst of 30 samples at every corner (project row) | +28 dBm at least | +38.4 dBm (sample 15) | +37.0 dBm (sample 9) | +41.7 dBm (sample 15) | model | model at tt; make model-corners at ss_cold and ff_hot, outside CI (circuits of 37c10f7, the present ones) |
| model gain less the transistors' | 1 dB at most | 0.03 dB | 0.15 dB | 0.15 dB | model and extracted core | model_gain |
| S11 at 2.4 GHz, LO static | -8 dB at most | -10.91 dB | -11.61 dB | -9.88 dB | extracted core | s11 |
| start-up error 2 us after a 10 us ramp | 2 % at most | 2.5e-06 % | 1.3e-06 % | 1.7e-06 % | extracted core | startup |
| gain droop from 1 to 80 MHz IF | 0.5 dB at most | 0.03 dB | 0.41 dB | 0.20 dB | extracted core | droop |
| phase margin of the threshold loop in the bias | 60 degrees at least | 89.3 degrees | 79.3 degrees | 93.0 degrees | extracted core | stability |
| trim register testbenches, failures | 0 | 0 |  |  | RTL | logic |
| flow violations of the trim register | 0 | 0 |  |  | routed layout | flow |
| worst slack of the trim register, slow and fast | 0 ns at least | 0.118 ns |  |  | routed layout | flow |
| DSB noise figure (stretch) | 12 dB at most | 8.44 dB | 8.55 dB | 8.10 dB | extracted core, estimate | noise |
| trimmed IIP2 with the tt code (stretch) | +45 dBm at least | | +46.8 dBm | +66.9 dBm | extracted core | iip2_hold, outside CI (commit 6f1aa5b) |
| untrimmed IIP2 at the model's worst sample (project row) | +28 dBm at least | +39.2 dBm | +38.0 dBm | +42.4 dBm | extracted core | iip2_trim at tt; make worst-corners at ss_cold and ff_hot, outside CI (commit 6f1aa5b) |
| trimmed IIP2 there, the model's code (project row) | +50 dBm at least | +58.1 dBm (code -12) | +54.7 dBm (code -11) | +57.9 dBm (code -9) | extracted core | iip2_trim at tt; make worst-corners at ss_cold and ff_hot, outside CI (commit 6f1aa5b) |
| model IIP2 less the chain's there, in size (project row) | 1.5 dB at most | 0.74 dB | 0.36 dB | 0.71 dB | model and extracted core | iip2_trim at tt; make worst-corners at ss_cold and ff_hot, outside CI (commit 6f1aa5b) |

The stretch row of the trimmed IIP2 at ss_cold and ff_hot is not run in CI, since its two corners cost about 16 CPU minutes. `make iip2-hold` on the present circuits (commit 6f1aa5b, extracted core) holds the code that the model chooses at tt (-11 at seed 9) at the other corners: +46.8 dBm at ss_cold and +66.9 dBm at ff_hot, against the stretch limit of +45 dBm. It stands in signoff/pending because it runs outside CI. S11 at ff_hot is met against the specification's -8 dB but short of the -10 dB that the plan keeps at the worst corner, which is the price of the droop margin at ss_cold (see the failure note "Droop at ss_cold from the MIM corner").

The IIP2 seed is the sample with the largest switch-pair and LO-buffer offsets among seeds 1 to 30 in DC benches. Every bench picks it at tt, whatever its own corner, so every corner runs the same sample. tidmix/offsets.py sweeps each LO stage's input around its trip point in DC, weights each stage's trip offset by the slew at that stage's input in a run without mismatch, and adds the switch pair's DC split at the bench LO's edge rate; drive is left out, as the module says. On the present extracted core it picks seed 9 (0.58 ps, most of it from stages 2 and 4), which the model ranks second worst of the 30: +39.9 dBm untrimmed at tt, +57.4 dBm with the model's code -11 (CI run of 843fe54). The former ramp pick, which read only the first two stages, had picked seed 2, whose IM2 lay near the floor, so the trim was not exercised; a transient check of five seeds on the first-cut buffer found the DC pick's signs right and its sizes 1.7 to 2.7 times too small, since it leaves out the part of each delay that the output current sets.

The trim bench also runs the sample that the model ranks worst of the 30 (seed 15, 1.9 dB below the next), since the specification's rule does not look for it. There the chain reads +39.2 dBm untrimmed and +58.1 dBm with the model's code -12, 38.7 % of the array's full scale, and the model's own IIP2 from the one-tone shift (+38.4 dBm) is 0.74 dB from the chain's. `make worst-check` fails CI when the model bench of the same run ranks another sample worst. These figures are from the trim bench in the runs named in the table above.

On the schematic transistors with the first-cut LO buffer, the ramp pick of that time chose seed 14, with 0.33 ps of LO-buffer skew at tt. With the circuits of commit d47f866 (Lg at 4.5 nH) it read an untrimmed IIP2 of +50.2 dBm at tt, +42.1 dBm at ss_cold and +55.8 dBm at ff_hot. With Lg at 4.35 nH (the circuits of 19b4fdc) the iip2_trim bench on the schematic read +50.15 dBm untrimmed and +60.5 dBm trimmed, with code -2 chosen by the model, whose predicted IM2 missed the trimmed chain by 4.4 % of the untrimmed IM2, against the 3 % that the plan allows. `make im2-phase` shows the IM2 that mismatch makes at that seed flat within 2.5 degrees and 4 % from 1 to 40 MHz of beat (see the failure note "Fifth-order product in the IM2 bin").

The noise figure is an estimate from `.noise` with the switches held (lo_p high), referred to the RF pin at 2.4 GHz, with the load's noise at 40 MHz IF referred through the conversion gain that the same deck measures. The iip2 bench also prints the least switch and M_gm drain margins (vds - vdsat) over its window: 0.34 and 0.42 V at tt, 0.37 and 0.29 V at ss_cold, and 0.31 and 0.53 V at ff_hot, against the plan's 0.1 V.

## IM2 over mismatch

Mismatch leaks the transconductor's own 20 MHz IM2 current into the differential output, and the trim cancels what leaks. `make decomposition` places it. At seeds 1 to 8 on the extracted core at tt it runs the chain's two-tone at code 0, the same with the kit's mismatch turned off inside one block at a time (a `.param MC_MM_SWITCH=0` line after that block's .subckt line, in the bench's own copy of the cells, so the other blocks keep their draws), the one-tone shift, and the model built on that shift. The table below is doc/decomposition_tt.md from the run on the circuits of 09d6ad8, with the first-cut LO buffer (one-tone runs at a 2 ps step cap, extracted core).

| seed | chain IM2 (uV) | less the floor (uV, deg) | chain IIP2 (dBm) | lobuf mismatch off (uV) | switch mismatch off (uV) | load mismatch off (uV) | one-tone shift (uV) | model IIP2 (dBm) | model less chain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 77.49 | 80.44 at -3 | +34.3 | 3.39 | 76.20 | 77.99 | +81.96 | +34.0 | -0.36 |
| 2 | 1.81 | 2.12 at -37 | +67.1 | 4.78 | 2.60 | 2.20 | +0.23 | +60.3 | -6.76 |
| 3 | 6.01 | 3.26 at -157 | +56.6 | 1.54 | 9.00 | 4.21 | -0.34 | +60.4 | +3.81 |
| 4 | 5.84 | 8.40 at -5 | +56.6 | 4.53 | 4.90 | 7.58 | +9.67 | +52.1 | -4.58 |
| 5 | 30.40 | 27.24 at +175 | +42.2 | 3.65 | 30.40 | 31.92 | -28.53 | +42.7 | +0.48 |
| 6 | 8.54 | 5.17 at +176 | +53.6 | 2.73 | 12.46 | 6.62 | -7.90 | +53.0 | -0.60 |
| 7 | 28.15 | 24.96 at +174 | +42.9 | 7.66 | 28.08 | 23.46 | -30.53 | +42.1 | -0.75 |
| 8 | 21.36 | 18.38 at -180 | +45.7 | 1.19 | 19.86 | 26.00 | -19.04 | +46.5 | +0.71 |

With the LO buffer's mismatch off, every sample falls to the 1 to 8 uV of the bin's floor (3.9 uV without any mismatch, the fifth-order product). With the switches' or the load's off instead, the IM2 moves by at most 4 and 5 uV. So the LO buffer makes nearly all of it, by switching the tail's IM2 current unevenly to the two outputs. With b2 from the one-tone shift, less the shift without mismatch (-0.51 uV), and a5 from the floor, the model holds every sample below +50 dBm within 0.75 dB of the chain, and puts none on the other side of +50 dBm. Near the floor (seeds 2 to 4) the two differ by several dB, since there the bin's sum depends on the angle between a few microvolts of mismatch IM2 and the fifth-order product, which the model's real coefficients place only roughly.

Two levers shrink the largest term: the buffer's mismatch itself, and the 20 MHz IM2 current that it steers (Manstretta, Brandolini and Svelto, "Second-order intermodulation mechanisms in CMOS downconverters", JSSC 2003, on the transconductor's share). The first was tried. `make lobuf-area` reran the one-tone shift at seeds 1 to 8 with the schematic LO buffer in place of the drawn one, scaled stage by stage, against the same buffer unscaled (doc/lobuf_area_tt.md, circuits of 09d6ad8, one-tone runs at a 3 ps step cap; the kit draws the same normalised numbers for each device at a seed, so the variants differ only in the spread that device area gives them):

| LO buffer | rms shift (uV) | largest (uV) | against unscaled (dB) | supply, LO only (mA) |
|---|---|---|---|---|
| lobuf_1 | 16.30 | 26.70 | +0.00 | 4.596 |
| lobuf_2_1234 | 10.73 | 16.47 | -3.63 | 5.351 |
| lobuf_2_34 | 16.99 | 29.87 | +0.36 | 5.172 |
| lobuf_2_12 | 14.10 | 28.85 | -1.26 | 4.756 |
| lobuf_4_12 | 13.58 | 30.09 | -1.59 | 5.053 |

Doubling all four stages takes 3.6 dB off the rms shift for 0.75 mA more LO supply; doubling the last two alone takes nothing. An earlier run of the first three rows at 2 ps gave -4.75 and -0.22 dB. The 3 ps cap reads single samples up to 16 % off (see the failure note "One-tone step"), which is as large as the differences between the rows other than the four-stage one. Doubling the first two stages takes 1.3 dB off for 0.16 mA (0.3 mW) and 90 um² of layout, since they fit the drawn buffer's row pitch as two fingers each, while the last stages would need a new layout. That change is drawn: stages 1 and 2 are now 4/8 um (nfet/pfet) instead of 2/4 um. Eight samples at a 3 ps cap are few, so the 1.3 dB is an estimate within its own error, and the 30 samples of the CI run are the figure to go by. The second lever, a transconductor whose low-frequency current stays out of the switches, was not tried: it would change the signed-off input match and noise.

On the present circuits (first two buffer stages doubled, commit b782d6d and after) the model's 30 samples at tt rank seed 15 worst at +38.4 dBm and seed 9 next at +40.4 dBm (CI runs of e04e5b7 and 843fe54, extracted core), against seed 1 at +34.0 dBm with the first-cut buffer. `make model-corners` (runs outside CI on the circuits of 37c10f7, which are the present ones) puts the worst of the 30 at +37.0 dBm at ss_cold (seed 9, then 24 and 15) and at +41.7 dBm at ff_hot (seed 15). Samples 16 and 17 at ff_hot, which the first run lost to a time-out, were run again alone from the same headers and netlists (tidmix.model_bench model, commit 6f1aa5b): +73.6 and +50.0 dBm, so all 60 samples are read and the worst stands.

`make decomposition-seeds` reran seeds 1 to 8 on the present circuits at each corner (extracted core, code 0, one-tone runs at the 2 ps cap, two-tones with the 30 ns settle; doc/decomposition_seeds_tt.md, doc/decomposition_seeds_ff_hot.md and doc/decomposition_seeds_ss_cold.md, from commit 6f1aa5b: the tt run used its working tree just before that commit, the ss_cold run that of 75494ce, whose changes touch no bench of this target). Chain IIP2 and the model's IIP2 less the chain's:

| seed | tt chain | tt model less chain | ss_cold chain | ss_cold model less chain | ff_hot chain | ff_hot model less chain |
|---|---|---|---|---|---|---|
| 1 | +47.6 dBm | -0.88 dB | +60.5 dBm | -7.50 dB | +50.1 dBm | +0.26 dB |
| 2 | +58.0 dBm | -3.94 dB | +57.2 dBm | -4.79 dB | +55.8 dBm | -3.20 dB |
| 3 | +65.2 dBm | -3.96 dB | +50.8 dBm | +0.55 dB | +65.1 dBm | -1.69 dB |
| 4 | +50.4 dBm | -2.10 dB | +46.7 dBm | -2.18 dB | +51.7 dBm | -1.03 dB |
| 5 | +47.2 dBm | +0.43 dB | +41.8 dBm | +1.18 dB | +52.3 dBm | -1.29 dB |
| 6 | +56.9 dBm | -0.58 dB | +50.5 dBm | -0.09 dB | +65.1 dBm | -1.24 dB |
| 7 | +44.9 dBm | +0.94 dB | +38.7 dBm | -0.12 dB | +50.7 dBm | +2.16 dB |
| 8 | +43.5 dBm | +0.22 dB | +39.0 dBm | +0.19 dB | +48.1 dBm | +1.32 dB |

The worst of seeds 1 to 8 on the chain is seed 8 at tt (+43.5 dBm) and ff_hot (+48.1 dBm) and seed 7 at ss_cold (+38.7 dBm), and at each corner the model ranks the same seed worst. At every seed where the chain reads below +50 dBm the model is within 1.5 dB of it at tt and ff_hot; at ss_cold it is within 1.5 dB at seeds 5, 7 and 8 and 2.18 dB low at seed 4 (+44.6 dBm against +46.7 dBm). One seed is on the other side of +50 dBm: seed 4 at tt, +50.4 dBm on the chain and +48.3 dBm in the model. At seed 4 the one-tone shift reads 1.0 uV (tt) and 1.7 uV (ss_cold) more than the chain's mismatch IM2, and in the chain the fifth-order product (3.6 and 4.3 uV) takes a further 2.2 and 3.7 uV off the bin by its angle, while in the model, whose coefficients are real, it takes off much less. Both misses are the model's placing of the fifth-order product against the mismatch IM2, the weak point named above, and both err on the safe side. They stay in signoff/pending with their figures. Seeds 2 and 3, near the floor, differ by up to 4 dB for the same reason.

`make worst-corners` ran the model's worst sample of tt (seed 15) on the transistors at ss_cold and ff_hot with the code that the model chooses at each corner (commit 6f1aa5b, extracted core): +37.96 dBm untrimmed and +54.75 dBm trimmed at ss_cold (code -11, 35.5 % of full scale), +42.37 and +57.93 dBm at ff_hot (code -9, 29.0 %); the model's IIP2 from the one-tone shift is within 0.36 dB (ss_cold) and 0.71 dB (ff_hot) of the chain's. These rows are met at both corners, outside CI, and stand in signoff/pending for that reason. The aim of +34 dBm untrimmed at every corner is met by the model's worst of 30 at each corner (+37.0 dBm at ss_cold the least).

## Model and trim

The model (model/tidmix_model.va, compiled by OpenVAF) is driven by the baseband equivalent x = xi + j xq of the RF pin voltage around the LO. Its differential output is the one-pole low-pass, at f_out, of

gain xi (1 - |x|²/a_c²) + a5 |x|⁴ xi + (b2_0 + b2_trim(code)) |x|² + b2_m LP(|x|²),

where b2_trim(code) adds the weight of each bit of the code on the side of its sign and LP is a low-pass at f_m for IM2 memory. The fifth-order term carries the product 3 f1 - 2 f2 that the bench's tones put on the 20 MHz bin. Every parameter is taken afresh at each corner and seed through signoff's netlist, so with the drawn blocks extracted:

| parameter | taken from |
|---|---|
| gain | the one-tone run of the sample (-22 dBm at 2.46 GHz), its 60 MHz output over its pin phasor, with the output pole divided out |
| f_out | the load alone, the one pole that matches its droop from 1 to 80 MHz |
| b2_0 | the sample's one-tone shift per squared pin amplitude, less the same for the chain without mismatch |
| a5 | the chain without mismatch, its 20 MHz phasor in the -25 dBm two-tone |
| a_c | a -15 dBm tone at 40 MHz IF in the model_gain bench |
| t_p1 .. t_n16 | tidmix_corr alone, each bit's IM2 at the 20 MHz beat |

The one-tone shift is the change of the differential output's mean when one tone at the pair's mean power is added to the LO. Its |x|² is the -25 dBm pair's beat amplitude, and the IM2 has no memory up to 40 MHz of beat, so the shift equals the pair's 20 MHz IM2 without a fitted coefficient. It takes in everything that steers the transconductor's own IM2 current unevenly to the outputs: the LO buffer's switching imbalance, the switch pair under drive and the load's imbalance. The LO-only run and the one-tone run share one ngspice process and one operating point (tidmix/onetone.py); the one-tone run settles for 20 LO periods and averages one 60 MHz period, and the LO-only run four LO periods after the same settling. Both run at the chain's 2 ps step cap (see the failure note "One-tone step").

The 30-sample bench (model) runs the one-tone pair of its own sample and leaves out the run without mismatch and a5, since thirty samples cannot each repeat them within the CPU budget. This stands in signoff/pending with its size: the shift without mismatch and the fifth-order floor move the worst sample by a few tenths of a dB.

Every trimmed row lets the model choose the code. It maps the chain's 20 MHz phasor at code 0, less the phasor of the chain without mismatch, and the array's bit weights onto the array's axis, runs the compiled model at all 63 codes in one deck, and takes the code with the least IM2 at 20 MHz. Taking the floor off first makes the code cancel b2 + b2_trim and leave the fifth-order product alone, which a trim could cancel at one tone level only. The bench then runs the chain at that code and prints the model's predicted IM2, the floor put back, and its error. A trimmed figure reads a residual of a few microvolts, and the 20 MHz bin of the chain wanders by about 1 uV from one 50 ns window to the next with no trend, so a trimmed IIP2 near +57 dBm carries about 1 dB of that wander (failure note "Shorter settling in the two-tone reads the IIP2 off"). The chain's two-tones settle 30 ns before their 50 ns window. The model is also run at the close-spaced 1 MHz beat with the same code (close_residual_pct); since only the 20 MHz beat is known in CI, the quadrature part is held there as memory with its corner at 20 MHz, which makes that figure pessimistic.

`make beat-fit` (schematic, tt, circuits of 19b4fdc) found no IM2 memory: at the schematic IIP2 seed the mismatch IM2 stays within 2.3 degrees and 4.1 % from 5 to 40 MHz, and the fit misses the 10 MHz check beat by 2.1 %. The close-spaced spectrum (model on schematic parameters, run of c0a336c named in doc/spectrum.md, blockers at LO + 4 and LO + 5 MHz at -25 dBm) puts the IM2 at 1 MHz at +51.0 dBm IIP2 at code 0 and +75.6 dBm at code -2 on the schematic sample.

With the one-tone shift in place of the earlier split, the model holds the chain within 0.75 dB at every sample below +50 dBm at seeds 1 to 8 (tt, first-cut buffer, doc/decomposition_tt.md), where the split had missed by -3.7 to +9.4 dB, and within 0.74 dB at the worst sample on the present circuits (CI run of 843fe54), 0.36 dB at ss_cold and 0.71 dB at ff_hot (make worst-corners). The model's gain against the transistors is the model_gain row in the table above.

## Trim register

tidmix_trim (logic/tidmix_trim.sv) is a six-bit shift register, loaded MSB first on sdi and copied to trim[5:0] on a rising clk edge with sle high, so the array never sees a partly written word. logic/README.md has its pins, codes and testbenches. The logic bench runs a self-checking testbench around a model of the serial line (every code from -31 to +31 in two chained registers, a reset in the middle of a shift, sdo bit by bit), a reset test in Icarus that fails on any unknown output, and a Yosys synthesis check. The flow bench takes the register through the kit's stock OpenROAD flow on sky130hd at a 50 ns clock and times the routed layout at its slow (ss, 1.60 V, 100 C, maximum RC) and fast (ff, 1.95 V, -40 C, minimum RC) corners with a 5 % derate.

In the CI run the logic bench counted no failures, and the flow gave no routing, antenna or unrouted-net violations, setup slack of 32.8 ns (slow) and 34.1 ns (fast) and hold slack of 0.300 ns (slow) and 0.118 ns (fast), the worst being the rst_n removal check at the fast corner. The register takes 41 cells (643 um² of cells in a 2432 um² core). The flow takes about a minute on one thread.

## Planted faults

| fault | patch | slip | must fail |
|---|---|---|---|
| startup_gate_tied | tests/faults/startup_gate_tied.patch | the start-up pull-down's gate tied to vss, so it never fires | the startup row |
| switch_finger_crossed | tests/faults/switch_finger_crossed.patch | one p-side switch finger drains to out_n in the layout script | LVS of tidmix_switch |
| trim_held_word_wrong_edge | tests/faults/trim_held_word_wrong_edge.patch | the held word copied on the wrong clock edge | the logic row |
| if_wire_load_picofarads | tests/faults/if_wire_load_picofarads.patch | the IF wire loads typed as 5 pF instead of 5 fF | the model_gain row |

Each fault is caught in the CI run: the first, third and fourth by signoff/tidmix.toml, the second by signoff/tidmix_switch.toml. With the IF wire loads at 5 pF the chain has not settled when the model bench reads its gain, so the gain error it prints under the fault (2 to 8 dB) overstates the slip; a hand run with a 30 ns settle at tt gave 1.74 dB, which still fails the row.

## Crossings

The corners of the specification are tt, ss_cold (ss, 1.71 V, -40 C, high passives) and ff_hot (ff, 1.89 V, 85 C, low passives). doc/crossings.md holds each block's shortest bench at the five crossings that the specification's ranges also allow: ss and ff at 85 C and 1.71 V, ff at -40 C and 1.89 V, and the passives against the transistors (ss with low passives, ff with high). `make crossings` reran it with all five drawn blocks extracted and Lg at 4.35 nH (at commit 19b4fdc), and every block works and every row holds there. The least figures are an S11 of -9.9 dB, a gain of 12.9 dB, a phase margin of 82.8 degrees and an LO crossing of 1.38 V, all at ss with low passives.

## Running it

The project needs ngspice (45), the sky130A kit under $PDK_ROOT, Magic, OpenVAF, Icarus Verilog, Yosys, the OpenROAD flow under $FLOW_HOME, Python 3 with numpy, scipy and pytest (matplotlib for the plots), and `signoff`, the sign-off command installed on this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. On a fresh machine these two commands are the whole set-up, since both install ngspice and the Python packages where they are missing:

| command | what it does |
|---|---|
| `make main` | the main job: the whole chain at typical, untrimmed IIP2 with its gain, then small-signal gain and power |
| `make check` | the tests, then `signoff run` on signoff/tidmix.toml and on each drawn block's configuration, then `make worst-check` (what .ci/run calls) |

Other targets, all outside CI:

| command | what it does |
|---|---|
| `make sim BENCH=s11 CORNER=ss_cold` | one bench at one corner |
| `make layout`, `make layout-png` | the five layouts into build/layout, and their pictures into doc/layout |
| `make crossings` | each block's shortest bench at the five crossings, written to doc/crossings.md |
| `make iip2-schematic` | the untrimmed and trimmed IIP2 rows on the schematic transistors |
| `make im2-phase` | the IM2 phase at the IIP2 seed against the beat, 1 to 40 MHz, with the products that need no mismatch taken off |
| `make split CORNER=ss_cold` | the droop split into the input's RF tilt and the load's IF roll-off, from AC runs |
| `make stability-no-miller` | the stability bench on a copy whose bias has lost its Miller capacitor |
| `make offsets CORNER=ss_cold`, `make same-offsets` | the 30-seed DC offset table and its pick at one corner (the benches pick at tt), with `MODEL=folder` of a model run its rank correlation with the model's b2, and the same-sample check at seed 7 |
| `make netlists` | rewrite the generated netlists from circuits/gen |
| `make model`, `make model-gain` | the model's 30-sample IIP2 at tt, and its gain against the transistors at every corner |
| `make model-corners` | the model's 30 samples at ss_cold and ff_hot, with the worst of each |
| `make worst-corners` | the sample that the model ranks worst at tt, untrimmed and trimmed on the transistors at ss_cold and ff_hot |
| `make decomposition CORNER=tt` | seeds 1 to 8 on the extracted core with each block's mismatch off in turn, the one-tone shift and the model's error, written to doc/decomposition_CORNER.md |
| `make decomposition-seeds CORNER=ss_cold` | the same without the block runs, written to doc/decomposition_seeds_CORNER.md |
| `make lobuf-area CORNER=tt` | one-tone shifts of seeds 1 to 8 with the LO buffer's widths scaled, written to doc/lobuf_area_CORNER.md |
| `make logic`, `make flow` | the trim register's testbenches, and the register through the OpenROAD flow |
| `make beat-fit` | the model's IM2 memory fitted from transistor two-tones at 5, 20 and 40 MHz of beat, checked at 10 MHz |
| `make spectrum` | the close-spaced spectrum from the model, written to doc/spectrum.md and doc/spectrum.png |
| `make iip2-hold` | the stretch row of the trimmed IIP2 at ss_cold and ff_hot with the code chosen at tt |
| `make curves` | S11 against frequency, gain against IF and the output offset of the trim, into doc/plots |
| `make datasheet` | the datasheet's table and model curves, from the last `make check` |

Results land in build/, which is not committed.

## Run times

Measured in the CI run of commit 843fe54 on a clean clone with an empty HOME, on 8 cores, with nothing else of the session's running (`/usr/bin/time -v bash .ci/run`, 2026-12-25). The whole of `.ci/run` took 61 min 30 s of wall time and 227.6 minutes of user CPU time (1.4 minutes of system time): over the budget of 150 CPU minutes and the aim of 125 for this mode. Every configuration ended in SIGNOFF PASS, tidmix with all 18 rows met in 47 minutes and its 3 faults caught in 11 minutes, and `make worst-check` found the trim bench's worst sample (15) to be the model bench's. signoff ran four points at once (`-j 4`, the Makefile's JOBS), each ngspice run on one thread, and the trim bench three runs of its own at once, so the cores were never oversubscribed, and the wall time of a single-run point is close to its CPU time. The times below are the wall times of each point, from its run folder in build/signoff. The commits after 843fe54 change this README, signoff/pending, the documents, tidmix/datasheet.py and its test, and a comment in tidmix/chain.py, and no circuit or bench. CI was run again on a clean clone of e6ea9ae, the same way (2026-12-26): every configuration ended in SIGNOFF PASS, tidmix with all 18 rows and 3 faults, `make worst-check` passed, and the figures read in its report (the IIP2 rows, the model's worst sample, 15 at +38.43 dBm) are those of 843fe54. It took 49 min 35 s of wall time and 173.8 minutes of user CPU time (1.5 minutes of system time), still over the budget of 150; every point ran about a fifth faster than in the run of 843fe54, the droop 17.7 to 18.1 minutes a corner, the trim bench 14.3 minutes and the model's 30 samples 0.9 to 1.4 minutes each. Since nothing but documents changed between the two runs and every point sped up by about as much, the difference points to the machine's speed, not to the design.

| bench (ngspice runs in each point) | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain (one 90 ns two-tone at -50 dBm) | 3.8 min | 3.6 min | 3.6 min |
| iip2 (30 DC sweeps and one sweep without mismatch for the seed pick at tt, one 80 ns two-tone) | 5.7 min | 6.1 min | 6.1 min |
| iip2_trim (the pick; the chain without mismatch; the code-0 two-tones of seeds 9 and 15; two one-tone pairs; the array alone and the model's 63 codes for each seed; the trimmed two-tones of both seeds; three at once) | 20.3 min | | |
| droop (one 1.1 us run at a 5 ps step cap) | 22.7 min | 23.2 min | 22.6 min |
| model, 30 samples (a load AC run, one one-tone pair and one model run each) | 45.0 min in all, 1.3 to 1.6 min each | | |
| model_gain (the load, the chain with a small and a large tone, the chain at -50 dBm, the model) | 4.8 min | 4.6 min | 4.7 min |
| noise (three .noise runs and a 66 ns transient) | 1.9 min | 1.8 min | 1.8 min |
| stability, startup, s11 | 0.3, 0.2 and 0.0 min | | |
| logic, flow | under 0.1 min, 1.6 min | | |
| fault if_wire_load_picofarads (model_gain at the three corners) | 10.9 min for the three | | |
| the five block configurations (DRC, LVS, extraction, one row at three corners, the switch's fault) | 3.5 min in all, most of it tidmix_corr | | |

The points add up to about 185 minutes, the faults to about 15 and the block configurations, layouts, tests and flow to the rest. The droop alone is 68.5 minutes, each corner over the 20 minutes that the plan allows a bench, and the trim bench is just over 20 minutes of wall time.

What changed against the CI run of e04e5b7 (307.6 CPU minutes, 59 min of wall time), each checked by one bench at one corner before this run:
- The chain's two-tone settles 30 ns instead of 100 ns, which halves every IIP2 two-tone (failure note "Shorter settling in the two-tone reads the IIP2 off": at seed 9 the code-0 IIP2 moved by 0.14 dB at tt and 0.10 dB at ss_cold, and the CI figures moved by as much).
- KLU in the chain and droop decks, about a tenth faster; the droop read 0.4075 dB at ss_cold with it, as before. The noise deck cannot use it (failure note "KLU refuses the noise deck").
- signoff runs four points at once and the trim bench three runs, where before signoff ran eight and the trim bench up to six: on this machine a fixed CPU-bound test process (numpy and a Python loop, one thread) took 1.2 CPU seconds alone; beside three others it took the same in one test and up to 1.6 times as much in another, and beside five to seven others up to 1.35 times as much in one test and 1.8 times in the other, which is what inflated the run of e04e5b7.

Tried and kept out, each on the droop at ss_cold: reltol 1e-3 in place of 1e-4, together with KLU, took a fifth off the CPU time of the default solver at 1e-4 but read the droop 0.38 dB against 0.41 dB, past the 0.01 dB that the plan allows; a 10 ps step cap read it 0.05 dB low in an earlier session, a 7 ps cap with 28 ns of settling 0.46 dB, and Gear integration at a 10 ps cap 0.31 dB at no saving (failure note "Droop bench read 0.05 dB low at its 10 ps step cap", scratch runs on the deck of the CI run of 843fe54). Shortening the one-tone runs of the model bench was read from the CI records of e04e5b7: with 10 LO periods of settling in place of 20 every sample's shift moves by about 1.9 uV, so those runs stay as they are. Neither the CPU budget of 150 minutes nor the aim of 125 is met: the droop's three 1.1 us runs and the model's 30 one-tone pairs make half of the run, and both stand in signoff/pending with these figures. The stretch bench iip2_hold, the corner runs of the model and the worst sample, the decomposition, the beat fit, the spectrum, the curves and the crossings run outside CI.

## Status

signoff/pending is the one list of what is unmet or not built, and CI prints it. Every locked row has its bench and is met in CI, and so are the three project rows at the model's worst sample. The list holds the runs kept out of CI for their CPU time (the stretch row at ss_cold and ff_hot, the model's 30 samples and the worst sample's transistor runs at ss_cold and ff_hot, all met there), the 30-sample bench's missing floor terms, the model's misses at seed 4 (model_floor_angle), the CPU budget of 150 minutes and the aim of 125 (227.6 CPU minutes in the CI run of 843fe54, with the droop over 20 minutes a corner, and 173.8 in that of e6ea9ae, with the droop at 18 minutes), and the I/Q mode, which is not built.

Known weak points, all written down where they arise: the droop at ss_cold and S11 at ff_hot trade against each other; the DC seed pick leaves out the part of each LO stage's delay that its output current sets; the model places the fifth-order product against the mismatch IM2 only roughly, so near the floor it misses the chain by several dB, and at seed 4 it reads 2.1 to 2.2 dB low at tt and ss_cold; a trimmed figure carries about 1 dB of window-to-window wander; and the worst sample of each corner is known on the transistors only at tt's worst sample (seed 15), while the model puts the worst at ss_cold on seed 9 (+37.0 dBm).

doc/design_review.rst keeps the review findings with the test or run that covers each, and doc/failures/ has a short note on each design failure met so far.
