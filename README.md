# tidmix

tidmix is a 2.4 GHz zero-IF downconversion mixer on the SKY130 1.8 V devices. An inductively degenerated NMOS transconductor turns the RF pin voltage into current, a single-balanced NMOS switching pair driven by two CMOS inverter chains commutates it at the LO rate, and a resistive load with an RC low-pass turns it back into a differential baseband voltage. A pair of NMOS squaring arrays, set by a six-bit sign-and-magnitude trim word, injects an IM2 current equal and opposite to the one that mismatch leaks into the differential output. This raises the differential IIP2 at the trimmed seed towards the specification's +50 dBm.

This is the first cut of the whole circuit at the typical corner. Every analog block exists as transistors and every transistor row of the specification has its bench. The Verilog-A model, the trim register and the layouts are not built yet (see Status).

## Block diagram

```
          Lg (Q 8)            tidmix_gm                     tidmix_switch          tidmix_load
rf_in ──(coil)── rfg ──C_B──┬── gate ── M_gm ── tail ──┬──┬── M_swp ── out_p ──┬── R_L, C_L ── R_f ── if_p
                            │    │       │              │  └── M_swn ── out_n ──┤                     ── if_n
                 vb_gm ─R_B─┘   C_ex    src ──(coil)─ vss  M_bleed (PMOS)      │
                   │             └───────┘    Ls (Q 8)      gp, gn             │
             tidmix_bias ── vb_sq, vb_bleed                   │                │
                                                      tidmix_lobuf ── lo_p, lo_n
                  gate ── C_c ── tidmix_corr ── out_p, out_n or vdd (drain-steered IM2 injection)
                                    │
                 trim0 .. trim5 ────┘
```

| block | file | ports |
|---|---|---|
| tidmix_bias | circuits/tidmix_bias.spice | vdd vss vb_gm vb_sq vb_bleed |
| tidmix_gm | circuits/tidmix_gm.spice | rfg gate src tail vb vss |
| tidmix_coil | circuits/tidmix_coil.spice | a b (parameter l) |
| tidmix_lobuf | circuits/tidmix_lobuf.spice | vdd vss lo_p lo_n gp gn |
| tidmix_switch | circuits/tidmix_switch.spice, written by circuits/gen/tidmix_switch.py | out_p out_n gp gn tail vdd vss vb_bleed |
| tidmix_corr | circuits/tidmix_corr.spice, written by circuits/gen/tidmix_corr.py | vdd vss gate vb_sq out_p out_n trim0 .. trim5 |
| tidmix_load | circuits/tidmix_load.spice | vdd vss out_p out_n if_p if_n |
| tidmix_top | circuits/tidmix_top.spice | vdd vss rf_in lo_p lo_n if_p if_n trim0 .. trim5 |

The trim word is sign and magnitude. trim5 selects the output that receives the correction and trim4 to trim0 its size, so code 0 injects nothing.

## Results

All figures are from the schematic (first-cut transistors with estimated wire loads) at tt, 1.8 V, 27 C. Each names the `signoff sim signoff/tidmix.toml BENCH --corner tt` run that made it. The slow and fast corners are run by CI and are not in this table yet.

| row | specification | figure | run |
|---|---|---|---|
| conversion gain, small signal, 60 and 80 MHz | 10 dB at least | 14.97 dB (15.18 dB at 60 MHz) | chain |
| power with the LO running | 14 mW at most | 8.33 mW | chain |
| untrimmed differential IIP2 at the IIP2 seed | +28 dBm at least | +47.0 dBm (seed 4) | iip2 |
| gain of the -25 dBm two-tone record (function) | 10 dB at least | 14.92 dB | iip2 |
| trimmed differential IIP2 at the IIP2 seed | +50 dBm at least | TRIM_RESULT | iip2_trim |
| S11 at 2.4 GHz, LO static | -8 dB at most | -16.5 dB | s11 |
| start-up error 2 us after a 10 us ramp | 2 % at most | 6e-6 % (M_gm at 2.70 mA, 214 mV overdrive) | startup |
| gain droop from 1 to 80 MHz IF | 0.5 dB at most | DROOP_RESULT | droop |
| DSB noise figure (stretch) | 12 dB at most | 6.4 dB | noise |

The noise figure is an estimate from `.noise` with the switches held (lo_p high), referred to the RF pin at 2.4 GHz. It leaves out the load resistors, whose noise lies at IF. The iip2 bench also prints the least switch and M_gm drain margins (vds - vdsat) over its window: 0.33 V and 0.42 V at seed 4.

The IIP2 seed is the sample with the largest switch-pair plus LO-buffer skew among seeds 1 to 30 of the bench's own deck, so each IIP2 bench finds it afresh (`make offsets` prints the table). `make same-offsets` shows that one seed draws the same sample whatever the deck's sources: at seed 7 the delvto of switch, transconductor and LO-buffer devices agree to the last printed digit between the DC and the two-tone deck.

## Running it

The project needs ngspice (45), the sky130A kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make main` | the main job: the whole chain at typical, untrimmed IIP2 with its gain, then small-signal gain and power |
| `make check` | the tests, then `signoff run signoff/tidmix.toml` at every corner (what `.ci/run` calls) |
| `make sim BENCH=s11 CORNER=ss_cold` | one bench at one corner |
| `make offsets`, `make same-offsets` | the 30-seed offset table, and the same-sample check at seed 7 |
| `make netlists` | rewrite the generated netlists from circuits/gen |

Results land in build/, which is not committed.

## Run times

Measured at tt on this machine with one thread per ngspice run, while other runs shared the cores. The plan's CPU table allows 3 minutes for chain, 5 for iip2, 10 for iip2_trim and 1 to 3 for the small benches.

| bench | time at tt |
|---|---|
| chain | 2 min 45 s |
| iip2 | 9 min 41 s (30 DC offset runs of about 13 s, then the two-tone) |
| iip2_trim | TRIM_TIME |
| droop | DROOP_TIME |
| s11, startup, noise | 3 s, 11 s, 3 s |

iip2, iip2_trim and droop run over the plan's table. The offset sweeps lose their previous solution at every point and fall back to gmin stepping (doc/failures has the note), and the droop's 1 MHz reference needs a 1 us coherent window after settling.

## Status

signoff/pending is the one list of what is unmet or not built, and CI prints it. Not built yet: the Verilog-A model and its rows, the trim register with its bench and flow, the layouts of the five drawn blocks with gain and S11 on the extracted core, the four planted faults, the trimmed IIP2 at the slow and fast corners (a stretch row) and the datasheet. The trimmed row stays pending because its code comes from a transistor fit, not from the model.

doc/design_review.rst keeps the review findings with the test or run that covers each, and doc/failures/ has a short note on each design failure met so far.
