# tidmix: 2.4 GHz zero-IF downconversion mixer with IM2 trim

tidmix is a single-balanced active downconversion mixer for a 2.4 GHz WLAN and Bluetooth zero-IF receiver on the SKY130 1.8 V devices. An inductively degenerated NMOS transconductor, matched to 50 ohm, drives an NMOS switching pair that two CMOS inverter chains switch at the LO rate. A resistive load with an RC low-pass delivers a differential baseband voltage. Mismatch in the switches, the LO buffers and the load leaks second-order intermodulation into the differential output, so a pair of NMOS squaring arrays, set by a six-bit trim word, injects an equal and opposite IM2 current and lifts the differential IIP2 past +50 dBm.

## Block diagram

```
         Lg 4.35 nH                                   LO buffers (tidmix_lobuf)
rf_in ──(coil)──┬── C_B ── gate ── M_gm ── tail ──┬── M_swp ── out_p ── R_L 250, C_L ── R_f 47 ── if_p
                │          │   │                  └── M_swn ── out_n ── R_L 250, C_L ── R_f 47 ── if_n
           vb_gm ── R_B ───┘  C_ex ── src ──(coil)── vss     ▲ gp, gn
                                         Ls 1.6 nH           │
                 gate ── C_c ── squaring arrays A, B ── out_p, out_n or vdd
                                       ▲
                 clk, rst_n, sdi, sle ── tidmix_trim ── trim[5:0]
```

The two coils are lumped models with a Q of 8 and sit outside the drawn core. The transconductor, switching pair, correction array, LO buffer and load are drawn in Magic; the bias and the trim register are not drawn yet as analog layout (the register has a routed standard-cell layout from the OpenROAD flow).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| rf_in | input | RF input, 50 ohm, 2.40 to 2.50 GHz, through the on-chip gate coil Lg |
| lo_p, lo_n | input | differential LO, 0 to vdd square waves of 50 % duty cycle at 2.40 GHz with edges of about 30 ps, from 50 ohm |
| if_p, if_n | output | differential baseband output, DC near vdd minus 0.3 V, for 1 pF in parallel with 10 kohm per side |
| trim0 .. trim5 | input | trim word, static while the mixer runs; trim5 is the sign and trim4 to trim0 the magnitude |
| clk, rst_n, sdi, sle, sdo | digital | serial interface of the trim register tidmix_trim (logic/README.md) |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| LO frequency | 2.40 GHz |
| RF band | 2.40 to 2.48 GHz (IF up to 80 MHz) |
| source impedance | 50 ohm |
| IF load | 1 pF in parallel with 10 kohm on each output |
| trim register clock | up to 20 MHz (50 ns timed in the flow) |

The sign-off corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C). The five crossings of supply, temperature and passives in between are in the crossings table (doc/crossings.md).

## Electrical characteristics

<!-- results: written by make datasheet -->

Every figure below is from one `signoff run signoff/tidmix.toml` at commit 843fe54-dirty, the run that CI makes. Transistor figures come from the five core blocks extracted and the bias and coils from their schematics; model figures come from the Verilog-A model with its parameters from block runs in the same bench. The margin is the distance to the limit at the worst corner, positive where the row is met.

| row | limit | unit | tt | ss_cold | ff_hot | margin | from |
|---|---|---|---|---|---|---|---|
| conversion gain from the RF pin to the differential output at 60 and 80 MHz, small signal | at least 10 | dB | 14.4 | 15.38 | 12.85 | +2.85 | extracted core |
| differential IIP2 at code 0 and the IIP2 seed, tones at 2.46 and 2.48 GHz, -25 dBm each | at least 28 | dBm | 39.9 | 36.45 | 42.64 | +8.45 | extracted core |
| differential IIP2 at the IIP2 seed with the code that the model chooses | at least 50 | dBm | 57.38 |  |  | +7.38 | extracted core |
| untrimmed differential IIP2 from the model, worst of the mismatch seeds at typical | at least 28 | dBm | 38.43 |  |  | +10.4 | model |
| input reflection at 2.4 GHz with the LO static, coil models included | at most -8 | dB | -10.91 | -11.61 | -9.877 | +1.88 | extracted core |
| transconductor current error 2 us after a 10 us supply ramp, against its final value | at most 2 | % | 2.464e-06 | 1.3e-06 | 1.698e-06 | +2 | extracted core |
| total supply power with the LO running, LO buffer included | at most 14 | mW | 8.973 |  |  | +5.03 | extracted core |
| largest deviation of the conversion gain up to 80 MHz IF from its value at 1 MHz | at most 0.5 | dB | 0.0341 | 0.4075 | 0.2 | +0.0925 | extracted core |
| least phase margin of every negative-feedback loop in the bias, with its real loads | at least 60 | deg | 89.34 | 79.32 | 93.04 | +19.3 | extracted core |
| the whole circuit converts the -25 dBm two-tone to 60 and 80 MHz with its own bias and LO buffers | at least 10 | dB | 14.46 |  |  | +4.46 | extracted core |
| the whole circuit converts the -25 dBm two-tone to 60 and 80 MHz with its own bias and LO buffers | at least 10 | dB | 14.46 | 15.52 | 12.88 | +2.88 | extracted core |
| magnitude of the model's conversion gain less the transistors' at the same corner | at most 1 | dB | 0.0271 | 0.1496 | 0.1475 | +0.85 | model |
| self-checking bench and reset test of the trim register, failures counted | at most 0 |  | 0 |  |  | +0 | logic and flow |
| routing, DRC and antenna violations of the trim register through the kit's OpenROAD flow | at most 0 |  | 0 |  |  | +0 | logic and flow |
| worst setup and hold slack of the trim register at the slow and fast corners with a 5 % derate | at least 0 | ns | 0.118 |  |  | +0.118 | logic and flow |
| DSB noise figure, an estimate from .noise with the switches held (stretch) | at most 12 | dB | 8.444 | 8.546 | 8.095 | +3.45 | extracted core |
| trimmed IIP2 at the slow and fast corners with the code chosen at typical (stretch) | at least 45 | dBm |  |  |  |  | not in this run |

<!-- end of results -->

The trimmed IIP2 at the slow and fast corners (a stretch row) runs outside CI for its CPU time: `make iip2-hold` on the circuits of commit 19b4fdc, extracted core, read +49.7 dBm at ss_cold and +76.1 dBm at ff_hot with the code that the model chose at tt (0). The specification names the schematic transistors for the IIP2 rows, which the table holds on the extracted core. On the schematic the IIP2 seed is seed 14, and the iip2_trim bench (`signoff sim ... iip2_trim --schematic`, circuits of 19b4fdc) read +50.2 dBm untrimmed and +60.5 dBm with the model's code -2 at tt. The stability row is the phase margin of the bias's threshold loop. The noise figure is an estimate from `.noise` with the switches held.

## Trim

The trim word is sign and magnitude. Code +k (trim5 low, magnitude k) steers k units of the array A's IM2 current into out_p, code -k (trim5 high) steers k units of array B's into out_n, and code 0 injects nothing. Every segment conducts at every code, and the code only steers its drain current between an output and vdd, so the mixer's operating point moves little with the code. The register holds the word while the mixer runs; a new word is shifted in serially and copied to trim[5:0] on one clock edge, so the array never passes through intermediate codes.

The code is chosen per part at production test: the model in model/tidmix_model.va, with its parameters from the block runs of the same corner, chooses the code that cancels the differential IM2 at the bench's 20 MHz beat. The IIP2 figures and the chosen code assume an LO of exactly 50 % duty cycle at the pins; a duty-cycle error adds differential IM2 that a code chosen at 50 % does not cancel.

Every segment's DC current goes to its output or to vdd, so a code moves the differential DC output by about 0.28 mV a step. `make curves` (run at commit c0a336c, extracted core, no mismatch, doc/plots/curves.md) gives:

| corner | DC output at code 0 | shift at code +31 | shift at code -31 |
|---|---|---|---|
| tt | 0.02 mV | -8.72 mV | +8.73 mV |
| ss_cold | 0.03 mV | -9.21 mV | +9.22 mV |
| ff_hot | 0.02 mV | -8.74 mV | +8.74 mV |

A baseband stage that follows the mixer must take this offset, or remove it, along with the offset that mismatch gives.

## Curves

The swept transistor curves come from `make curves` (doc/plots/curves.md names its run), the model curves from `make datasheet`, and the close-spaced spectrum from `make spectrum` (doc/spectrum.md).

| | |
|---|---|
| ![S11 against frequency](plots/s11.png) | ![conversion gain against IF](plots/gain_if.png) |
| ![IIP2 against trim code](plots/iip2_code.png) | ![model IIP2 of 30 samples](plots/model_samples.png) |
| ![IIP2 against beat](plots/iip2_beat.png) | ![close-spaced spectrum](spectrum.png) |

<!-- model curves: written by make datasheet -->

Model runs of `make datasheet` on the parameters of the same run (843fe54-dirty).

| model figure, tt | value |
|---|---|
| worst untrimmed IIP2 of 30 samples | +38.4 dBm (seed 15) |
| worst trimmed IIP2 of 30 samples, each with its own code | +67.4 dBm |
| IIP2 seed | 9, code -11 by the sample's b2 (the trim bench chose -11) |
| IIP2 at the IIP2 seed from 1 to 40 MHz of beat, code 0 | +40.3 to +40.4 dBm |
| IIP2 at the IIP2 seed from 1 to 40 MHz of beat, code -11 | +77.1 to +77.1 dBm |

<!-- end of model curves -->

## Layout

| block | area | picture |
|---|---|---|
| tidmix_gm | 3329 um² | ![tidmix_gm](layout/tidmix_gm.png) |
| tidmix_switch | 525 um² | ![tidmix_switch](layout/tidmix_switch.png) |
| tidmix_corr | 19045 um² | ![tidmix_corr](layout/tidmix_corr.png) |
| tidmix_lobuf | 527 um² | ![tidmix_lobuf](layout/tidmix_lobuf.png) |
| tidmix_load | 2636 um² | ![tidmix_load](layout/tidmix_load.png) |

Each block passes DRC in Magic and in the kit's KLayout deck, matches its schematic in LVS, and has a row of its own on the extracted layout (README, section Drawn blocks). The pictures are written by `make layout-png`.
