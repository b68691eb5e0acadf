# tidmix

tidmix is a 2.4 GHz zero-IF downconversion mixer on the SKY130 1.8 V devices. An inductively degenerated NMOS transconductor turns the RF pin voltage into current, a single-balanced NMOS switching pair driven by two CMOS inverter chains commutates it at the LO rate, and a resistive load with an RC low-pass turns it back into a differential baseband voltage. A pair of NMOS squaring arrays, set by a six-bit sign-and-magnitude trim word, injects an IM2 current equal and opposite to the one that mismatch leaks into the differential output. The trim is meant to lift the differential IIP2 past the specification's +50 dBm.

Every analog block is transistors, and the five blocks of the core (transconductor, switching pair, correction array, LO buffer and load) are drawn in Magic and simulated extracted in every row of the sign-off run. The bias and the two coils stay schematic: the coils are lumped models with a Q of 8 outside the drawn core, and the bias is not drawn yet. The Verilog-A model, the trim register and the datasheet are not built yet (see Status).

## Block diagram

```
        Lg 4.5 nH (Q 8)           tidmix_gm                     tidmix_switch          tidmix_load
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
| tidmix_gm | M_gm in one row of 30 fingers between dummies, C_B above the gate, C_ex beside it | 3329 um² | S11 of the transconductor and coils alone (gm_s11) | -10 dB at most | -12.38 dB | -13.66 dB | -10.77 dB |
| tidmix_switch | dummy, A B B A A B B A A B B A A B B A, dummy | 525 um² | systematic split of the tail current (switch_split) | 0.05 % at most | 0.0011 % | 0.0011 % | 0.0011 % |
| tidmix_corr | segments interleaved 4 3 4 2 4 3 4 1 ... with A and B side by side, one common centroid | 19045 um² | largest bit-weight error against the unit (corr_weight) | 3 % at most | 2.19 % | 1.68 % | 2.49 % |
| tidmix_lobuf | chain p above the shared vss rail, chain n its mirror image | 527 um² | LO crossing level at the switch gates (lobuf_crossing) | 1.1 V at least | 1.428 V | 1.346 V | 1.515 V |
| tidmix_load | R_L p n n p p n n p between dummies, R_f and C_L below | 2636 um² | the load's own droop to 80 MHz (load_droop) | 0.15 dB at most | 0.118 dB | 0.145 dB | 0.091 dB |

These figures come from the extracted layouts, in the CI run of commit d47f866 on a clean clone (`bash .ci/run`, 2026-12-25), where each of the five configurations ended in SIGNOFF PASS. The limits of the block rows are the plan's shares of the specification's budgets, not rows of the specification. The extracted unit weight of the correction array is about 29 % below the schematic's, because the drawn gate tracks load every squarer, so full scale is about 0.88 % of imbalance instead of 1.2 %.

The switching pair carries the planted layout fault: tests/faults/switch_finger_crossed.patch lands the drain of one p-side finger on the out_n trunk, and the LVS check of signoff/tidmix_switch.toml must fail on it.

## Results

Every figure below comes from one run of `signoff run signoff/tidmix.toml`, the run that CI makes, in the CI run of commit d47f866 on a clean clone (2026-12-25). The five drawn blocks are simulated from their extracted layouts (capacitance only), and the bias and the two coils from their schematics. signoff labels these rows "met on the schematic" because two of the seven cells have no layout. The IIP2 rows run on the extracted core too, which is stricter than the schematic transistors that the specification names, and `make iip2-schematic` gives the schematic figures beside them.

| row | specification | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion gain, small signal, 60 and 80 MHz | 10 dB at least | 14.43 dB | 15.23 dB | 13.03 dB | chain |
| power with the LO running | 14 mW at most | 8.60 mW | | | chain |
| untrimmed differential IIP2 at the IIP2 seed | +28 dBm at least | +67.2 dBm | +49.8 dBm | +75.5 dBm | iip2 |
| gain of the -25 dBm two-tone record (function) | 10 dB at least | 14.51 dB | 15.38 dB | 13.06 dB | iip2 |
| trimmed differential IIP2 at the IIP2 seed | +50 dBm at least | +67.2 dBm (code 0) | | | iip2_trim |
| S11 at 2.4 GHz, LO static | -8 dB at most | -11.42 dB | -11.89 dB | -10.48 dB | s11 |
| start-up error 2 us after a 10 us ramp | 2 % at most | 2.5e-6 % | 1.3e-6 % | 1.7e-6 % | startup |
| gain droop from 1 to 80 MHz IF | 0.5 dB at most | 0.21 dB | 0.46 dB | 0.09 dB | droop |
| phase margin of the threshold loop in the bias | 60 degrees at least | 89.3 degrees | 79.3 degrees | 93.0 degrees | stability |
| DSB noise figure (stretch) | 12 dB at most | 8.45 dB | 8.59 dB | 8.07 dB | noise |

The droop is met with little margin at ss_cold. `make split CORNER=ss_cold` on the same circuit puts the input peak at 2.34 GHz with 0.30 dB of RF tilt, and the load adds 0.146 dB. The peak moved down between the third droop attempt and this run, in which the correction array is drawn and R_B has the generator's width (see the failure note "Droop at ss_cold from the MIM corner").

The IIP2 seed is the sample with the largest switch-pair plus LO-buffer skew among seeds 1 to 30 of the bench's own deck. Extraction renumbers the devices, so each IIP2 bench finds it afresh: in the extracted deck it is seed 2, with 0.37 ps of LO-buffer skew at tt (seed 14 in the schematic deck). At that sample the IM2 that mismatch makes at tt is small, about 2 uV against the 3.85 uV that the same extracted deck gives with no mismatch at all (a diagnostic run at tt, not part of CI). So the untrimmed figure at tt is already +67.2 dBm, the residual is less than half of the smallest trim step, and the trim bench keeps code 0. At ss_cold the same sample gives +49.8 dBm. The IM2 without mismatch is mostly the fifth-order product 3 f1 - 2 f2, which the bench's tones put exactly on the 20 MHz bin (see the failure note "Fifth-order product in the IM2 bin"). It sets a floor of about +60 dBm on the extracted core at tt, which no code can trim.

On the schematic transistors, which the specification names for the IIP2 rows, `make iip2-schematic` (run on 2026-12-25 with the circuits of commit d47f866) picks seed 14, with 0.33 ps of LO-buffer skew at tt. It reads an untrimmed IIP2 of +50.2 dBm at tt, +42.1 dBm at ss_cold and +55.8 dBm at ff_hot, and a trimmed IIP2 of +60.4 dBm at tt with code -2, where the fit predicted a residual of 28.5 % of the untrimmed IM2 and missed the trimmed run by 4.5 %. `make im2-phase` on the same circuit shows the IM2 that mismatch makes at that seed flat within 2.5 degrees and 4 % from 1 to 40 MHz of beat (see the failure note "Fifth-order product in the IM2 bin").

The trim code still comes from a fit on the transistors (the chain's code-0 IM2 phasor and each bit's weight from tidmix_corr alone), not from the model that the specification names, so the trimmed row stays open in signoff/pending. The noise figure is an estimate from `.noise` with the switches held (lo_p high), referred to the RF pin at 2.4 GHz, with the load's noise at 40 MHz IF referred through the conversion gain that the same deck measures. The iip2 bench also prints the least switch and M_gm drain margins (vds - vdsat) over its window: 0.34 and 0.42 V at tt, 0.37 and 0.29 V at ss_cold, and 0.31 and 0.53 V at ff_hot, against the plan's 0.1 V.

## Crossings

The corners of the specification are tt, ss_cold (ss, 1.71 V, -40 C, high passives) and ff_hot (ff, 1.89 V, 85 C, low passives). doc/crossings.md holds each block's shortest bench at the five crossings that the specification's ranges also allow: ss and ff at 85 C and 1.71 V, ff at -40 C and 1.89 V, and the passives against the transistors (ss with low passives, ff with high). `make crossings` reran it with all five drawn blocks extracted and Lg at 4.35 nH (at commit 19b4fdc), and every block works and every row holds there. The least figures are an S11 of -9.9 dB, a gain of 12.9 dB, a phase margin of 82.8 degrees and an LO crossing of 1.38 V, all at ss with low passives.

## Running it

The project needs ngspice (45), the sky130A kit under $PDK_ROOT, Magic, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. On a fresh machine these two commands are the whole set-up, since both install ngspice and the Python packages where they are missing:

| command | what it does |
|---|---|
| `make main` | the main job: the whole chain at typical, untrimmed IIP2 with its gain, then small-signal gain and power |
| `make check` | the tests, then `signoff run` on signoff/tidmix.toml and on each drawn block's configuration (what .ci/run calls) |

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
| `make offsets`, `make same-offsets` | the 30-seed offset table, and the same-sample check at seed 7 |
| `make netlists` | rewrite the generated netlists from circuits/gen |

Results land in build/, which is not committed.

## Run times

Measured in the CI run of commit d47f866 on a clean clone on 8 cores, one thread per ngspice run. The whole of `.ci/run` took 21 min 18 s of wall time and 99 min 50 s of user CPU time (55 s of system time), within the budget of 150 CPU minutes and 30 minutes on 8 cores. A diagnostic run of one to three ngspice processes shared the cores during that run, so the times below are slightly high. Each bench runs one ngspice process at a time, so its CPU time is close to its wall time. The times are from the run folders in build/signoff.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain | 4.9 min | 5.1 min | 4.7 min |
| iip2 (6 min of it in the 30 offset ramps) | 10.1 min | 9.6 min | 9.6 min |
| iip2_trim | 17.2 min | | |
| droop | 15.3 min | 13.6 min | 13.7 min |
| noise | 2.2 min | 2.0 min | 1.6 min |
| stability, startup, s11 | 0.2, 0.3, 0.1 min | 0.3, 0.2, 0.1 min | 0.2, 0.2, 0.1 min |
| corr_weight (the other four block benches under 10 s) | 1.8 min, the three corners side by side | | |

The longest bench is iip2_trim at 17 minutes, under the limit of 20. On the extracted core each offset ramp takes about 12 s, as long as the DC sweeps took on the schematic, so the IIP2 benches are back at 10 minutes, twice the plan's figure. The droop keeps its 1.1 us record, since a coherent 1 MHz bin needs a whole 1 us window.

## Status

signoff/pending is the one list of what is unmet or not built, and CI prints it. Every row whose bench exists is met. Not built yet: the Verilog-A model and its two rows (iip2_model_worst and model_gain), the trim register with its bench and flow (rows logic, flow_violations and flow_slack), the planted circuit fault that moves a model figure, the planted logic fault, the trimmed IIP2 at the slow and fast corners (a stretch row) and the datasheet. The trimmed row is met, but stays listed because its code comes from the transistor fit and not from the model.

doc/design_review.rst keeps the review findings with the test or run that covers each, and doc/failures/ has a short note on each design failure met so far.
