# Trim register

tidmix_trim holds the six-bit word that sets the IM2 correction array (tidmix_corr). A controller shifts a new word in serially and then copies it to the outputs in one clock edge, so the array never sees a partly written code. Registers can be chained on one serial line, because sdo is the last shift stage.

| port | direction | function |
|---|---|---|
| clk | in | serial clock, rising edge active |
| rst_n | in | active-low asynchronous reset to code 0, released synchronously to clk |
| sdi | in | serial data, MSB (trim5) first |
| sle | in | load strobe, sampled on the rising clk edge |
| sdo | out | last shift stage, for the next register's sdi |
| trim[5:0] | out | held word, to trim5 to trim0 of tidmix_corr |

## Writing a word

On each rising clk edge with sle low, the shift stages move one place towards sdo and take sdi into the first stage. After six such edges the first bit sent sits in the last stage. On a rising edge with sle high the stages hold still and are copied into trim. A long sle pulse copies the same word on every edge, and a free-running clk is harmless because trim only changes on the copy.

To load code -5 (word 100101), drive sdi with 1, 0, 0, 1, 0, 1 over six edges with sle low, then raise sle for one edge. For two chained registers, send the word of the far register first, twelve bits in all, then one edge with sle high loads both.

## Codes

The word is sign and magnitude. trim5 selects the output that receives the correction and trim4 to trim0 its size in steps of the array's unit segment.

| code | trim5 | trim4 to trim0 | correction |
|---|---|---|---|
| +k (1 to 31) | 0 | k | array A into out_p |
| 0 | 0 | 0 | none |
| -k (1 to 31) | 1 | k | array B into out_n |

The word 100000 also injects nothing. Reset gives 000000.

## Verification

`python3 -m tidmix.logic` synthesises the register with Yosys and runs both testbenches in Icarus, and prints the sum of their failures. The synthesis check requires twelve flip-flops on the rising edge with an active-low reset to 0, no latch, and a clean `check`.

| testbench | what it checks |
|---|---|
| tb_tidmix_trim.sv | Two chained registers against a model of the serial line: every code from -31 to +31 in each register, trim before and after every edge (so a copy on the wrong edge shows), the held words while new words shift through, sdo and the link between the registers bit by bit, and a reset in the middle of a shift and during a copy cycle. |
| tb_tidmix_trim_reset.sv | No x or z on trim or sdo from the moment rst_n is asserted, with clk running and sdi and sle unknown under reset, then after release with sle unknown, with sdi unknown during a copy, and with zeros shifted through. |

## Layout

`python3 -m tidmix.flow` takes the register through the kit's OpenROAD flow on sky130hd (flow/config.mk) at a 50 ns clock. It prints the routing DRC, antenna and unrouted-net violations of the routed layout, and the worst setup and hold slack with a 5 % derate. The slow corner (ss, 1.60 V, 100 C) is timed with maximum RC and the fast corner (ff, 1.95 V, -40 C) with minimum RC, one corner at a time, on parasitics that OpenRCX extracts from the final database.

The figures below are from the flow bench in the CI run of commit 0e75564 (routed layout, parasitics from OpenRCX).

| figure | value |
|---|---|
| violations | 0 |
| setup slack, slow / fast | 32.80 ns / 34.09 ns |
| hold slack, slow / fast | 0.300 ns / 0.118 ns |
| cells (fillers and taps excluded) | 41 |
| cell area | 643 um² |
| core area | 2432 um² |

These figures are from the extracted layout, from `python3 -m tidmix.flow` on this machine (55 to 60 s wall on one thread, four runs with equal figures). The worst slack is the removal check of the rst_n release at the fast corner, a path on which the flow placed a delay cell to repair hold.
