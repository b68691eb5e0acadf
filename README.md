# tidmix

tidmix is a 2.4 GHz zero-IF downconversion mixer on the SKY130 1.8 V devices. An inductively degenerated NMOS transconductor turns the RF pin voltage into current, a single-balanced NMOS switching pair driven by two CMOS inverter chains commutates it at the LO rate, and a resistive load with an RC low-pass turns it back into a differential baseband voltage. A pair of NMOS squaring arrays, set by a six-bit sign-and-magnitude trim word, injects an IM2 current equal and opposite to the one that mismatch leaks into the differential output. The trim is meant to lift the differential IIP2 past the specification's +50 dBm.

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

All figures are from the schematic (first-cut transistors with estimated wire loads). They come from one run of `signoff run signoff/tidmix.toml` on a clean clone, the run that CI makes, and `make check` reruns it. Every corner is run, although this first cut was designed at typical only.

| row | specification | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion gain, small signal, 60 and 80 MHz | 10 dB at least | 15.56 dB | 16.11 dB | 14.25 dB | chain |
| power with the LO running | 14 mW at most | 8.35 mW | | | chain |
| untrimmed differential IIP2 at the IIP2 seed | +28 dBm at least | +44.6 dBm | +38.0 dBm | +48.7 dBm | iip2 |
| gain of the -25 dBm two-tone record (function) | 10 dB at least | 15.63 dB | 16.28 dB | 14.26 dB | iip2 |
| trimmed differential IIP2 at the IIP2 seed | +50 dBm at least | +55.5 dBm (code -4) | | | iip2_trim |
| S11 at 2.4 GHz, LO static | -8 dB at most | -14.3 dB | -14.6 dB | -11.8 dB | s11 |
| start-up error 2 us after a 10 us ramp | 2 % at most | 6e-6 % | 6e-6 % | 4e-6 % | startup |
| gain droop from 1 to 80 MHz IF | 0.5 dB at most | 0.27 dB | **0.87 dB, missed** | 0.19 dB | droop |
| DSB noise figure (stretch) | 12 dB at most | 6.3 dB | 6.5 dB | 5.9 dB | noise |

The droop misses at ss_cold and stands in signoff/pending. The input capacitance is mostly MIM, so the peak of the pin-referred transconductance moves from 2.44 GHz at tt to 2.32 GHz at ss_cold and tilts the gain by 0.50 dB across the band. `make split CORNER=ss_cold` (AC runs on the schematic) shows this, and doc/failures has the note.

The trimmed figure is met at tt, but its code comes from a fit on the transistors, not from the model that the specification names. The fit takes the chain's differential IM2 phasor at code 0 and each bit's weight from tidmix_corr alone. At the tt seed (14) the array's weights lie within 4 degrees of the real axis, the chain's IM2 has a quadrature part, and the best code leaves a predicted residual of 29 %. The trimmed run differs from that prediction by 6.6 % of the untrimmed IM2, and code 31 matches the sum of its bits to 0.002 %.

The noise figure is an estimate from `.noise` with the switches held (lo_p high), referred to the RF pin at 2.4 GHz. It leaves out the load resistors, whose noise lies at IF. The iip2 bench also prints the least switch and M_gm drain margins (vds - vdsat) over its window. They are 0.32 V and 0.40 V at tt, 0.34 V and 0.27 V at ss_cold, and 0.29 V and 0.51 V at ff_hot, against the plan's 0.1 V.

The IIP2 seed is the sample with the largest switch-pair plus LO-buffer skew among seeds 1 to 30 of the bench's own deck, so each IIP2 bench finds it afresh. `make offsets` prints the table (schematic, by-hand tt header), and at tt it picks seed 14, with 0.33 ps of buffer skew and 0.006 ps of switch skew, as the CI run's iip2 bench does. `make same-offsets` (schematic, operating points at tt) shows that one seed draws the same sample whatever the deck's sources: at seed 7 the delvto of switch, transconductor and LO-buffer devices agree to the last printed digit between the DC and the two-tone deck.

## Running it

The project needs ngspice (45), the sky130A kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make main` | the main job: the whole chain at typical, untrimmed IIP2 with its gain, then small-signal gain and power |
| `make check` | the tests, then `signoff run signoff/tidmix.toml` at every corner (what `.ci/run` calls) |
| `make sim BENCH=s11 CORNER=ss_cold` | one bench at one corner |
| `make offsets`, `make same-offsets` | the 30-seed offset table, and the same-sample check at seed 7 |
| `make split CORNER=ss_cold` | the droop split into the input's RF tilt and the load's IF roll-off, from AC runs |
| `make netlists` | rewrite the generated netlists from circuits/gen |

On a fresh machine, `python3 -m pip install numpy scipy pytest` (or `bash .ci/run`, which installs them and any missing Debian package) comes first. Results land in build/, which is not committed. At this stage `make check` ends in SIGNOFF OPEN, with the items of signoff/pending still open.

## Run times

Measured in the same CI run on 8 cores, one thread per ngspice run, with up to eight runs sharing the cores. The whole of `.ci/run` took 16 min 26 s in that run and 18 min 13 s in the next, with the same figures. The plan's CPU table allows 3 minutes for chain, 5 for iip2, 10 for iip2_trim and 1 to 3 for each of the small benches.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| chain | 2 min 47 s | 2 min 47 s | 2 min 43 s |
| iip2 | 9 min 59 s | 10 min 38 s | 9 min 10 s |
| iip2_trim | 16 min 14 s | | |
| droop | 10 min 34 s | 10 min 33 s | 11 min 29 s |
| s11, startup, noise | about 1 s, 6 s, 1 s | | |

iip2, iip2_trim and droop run over the plan's table. The 30 DC offset runs take about 6 minutes of each IIP2 bench, because the offset sweeps fall back to gmin stepping at every point (doc/failures has the note). The droop's 1 MHz reference needs a 1 us coherent window after settling.

## Status

signoff/pending is the one list of what is unmet or not built, and CI prints it. Not built yet: the Verilog-A model and its rows, the trim register with its bench and flow, the layouts of the five drawn blocks with gain and S11 on the extracted core, the four planted faults, the trimmed IIP2 at the slow and fast corners (a stretch row) and the datasheet. The trimmed row stays pending because its code comes from a transistor fit, not from the model.

doc/design_review.rst keeps the review findings with the test or run that covers each, and doc/failures/ has a short note on each design failure met so far.
