Design review
=============

The plan was reviewed before any design work by working concrete cases through it. The table keeps
each finding with its failing case, its severity, the fix, and the test or run that covers it now.
Where nothing covers a finding yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With 10 % and 5 degrees of model error on the IM2 phasor the best in-phase residual is 13.6 %, so
       +31 dBm untrimmed trims only to +48.4 dBm at the IIP2 seed.
     - serious
     - Fit the chain's differential IM2 as a complex phasor at code 0 and each bit's weight from the
       array alone, and print the fit error beside the trimmed figure.
     - The iip2_trim bench prints fit_error_pct and predicted_residual_pct. In the CI run at tt they were
       6.6 % and 29 %, and the trimmed row read +55.5 dBm. Its code comes from the transistor fit, so
       iip2_trimmed_model_code stays in signoff/pending until the model chooses the code.
   * - R2
     - The kit draws mismatch per instance in netlist order, so seed K is a different sample in each deck.
     - serious
     - Every seed-dependent deck is written by one deck writer around tidmix_top; each IIP2 bench edits
       its own copy of the header and picks its seed from 30 DC runs of its own deck.
     - tests/test_header.py (header without the switch or the seed line fails); ``make same-offsets``
       prints the delvto of switch, transconductor and LO buffer devices at seed 7 from the DC deck and
       the two-tone deck.
   * - R3
     - Using a real square's a2 as the coefficient of the baseband magnitude squared doubles the IM2.
     - serious
     - b2 = a2 / 2 per magnitude squared.
     - Not covered yet: the Verilog-A model is not built.
   * - R4
     - Two output poles and a 2.40 GHz input resonance give 0.8 to 1.1 dB of droop at ss_cold.
     - serious
     - One dominant pole at 700 MHz or above, R_f pole above 2 GHz, input resonance near 2.44 GHz.
     - The droop row at every corner. It misses at ss_cold (0.87 dB in the CI run), where the input
       peak follows the MIM corner, and stands in signoff/pending. ``make split`` (AC runs on the
       schematic) gives the input tilt and the load's roll-off at each corner; the load pole is near
       470 MHz at tt.
   * - R5
     - A constant-gm copy leaves M_gm at 0.13 V overdrive at ss_cold and loses untrimmed IIP2.
     - serious
     - Shape the replica current to hold at least 0.18 V at ss_cold and at most 3.8 mA at ff_hot.
     - The iip2_untrimmed row at every corner; the startup bench prints gm_current_ma and gm_overdrive_mv.
   * - R6
     - At ff_hot the on switch leaves saturation, and the tail collapses at the LO crossing.
     - serious
     - PMOS bleed of about 40 % of the M_gm current, skewed last LO stage for a crossing at 1.1 V or more,
       0.1 V margin budget.
     - The iip2 bench prints switch_margin_v and gm_margin_v (least vds - vdsat over the window). In the
       CI run the least were 0.29 V (switch, ff_hot) and 0.27 V (M_gm, ss_cold).
   * - R7
     - Minimum-size first LO stages give 0.33 to 0.55 % duty error sigma.
     - serious
     - Stages 1 and 2 at least 2/4 um.
     - ``make offsets`` prints the 30-seed table, with the switch offset converted at the LO edge rate
       (tests/test_selection.py). The iip2_model_worst row is pending with the model.
   * - R8
     - One 250 ohm res_high_po per side gives 0.5 % load imbalance sigma.
     - serious
     - Four parallel 1 kohm units of 5.73 um per side, interleaved.
     - Not covered yet: the iip2_model_worst row waits for the model.
   * - R9
     - Grounding unused segments moves the gate load with the code; a source switch makes weights non-additive.
     - serious
     - Every segment conducts at every code and is steered at its drain.
     - The iip2_trim bench prints each bit's weight and additivity_pct (code 31 against the sum of its
       bits), 0.002 % in the CI run at tt.
   * - R10
     - The typical code leaves a 30 to 45 % residual at the slow and fast corners.
     - moderate
     - LO skew held (R7) and overdrive held (R5); print the figure at both corners.
     - Not covered yet: the stretch row iip2_trimmed_corners has no bench.
   * - R11
     - With both LO inputs low S11 reads about -4.6 dB.
     - moderate
     - The S11 bench holds lo_p high and lo_n low.
     - The s11 row at every corner (benches/s11.sp).
   * - R12
     - A failed operating point or time-step failure could give a figure from a wrong run; an unsettled
       gate bias leaks into the 20 MHz bin.
     - moderate
     - Every Python bench checks ngspice's exit status and log, and every plain deck's post step checks
       its log; 100 ns of settling.
     - tests/test_header.py (a log with a transient-op fallback, a time-step failure, a failed measure
       and a non-zero exit each void the run); tests/test_post.py (a plain deck's log with the fallback
       fails its post step); tests/test_spectrum.py (truncated and garbled records fail).
   * - R13
     - Planned runs, faults and stretch runs exceed 30 minutes of CI.
     - moderate
     - Short settling, faults aimed at short benches, CPU table with measured times.
     - README.md lists the measured time of each bench at each corner from a CI run, which took
       16 and 18 minutes in two runs. iip2, iip2_trim and droop run over the plan's table, and the README says so.
   * - C1
     - Gain and S11 are only run on schematics inside tidmix_top, so wiring and MIM plate capacitance of
       the drawn core could move S11 from -10 to -7 dB with every row green.
     - serious
     - Run chain gain and S11 at all three corners with the extracted subcircuits of the five drawn blocks
       inside tidmix_top, failing if one is missing, and label the figures as extracted.
     - Not built yet: no block is drawn. Listed in signoff/pending as extracted_gain_s11.
   * - C2
     - The start-up row compares the current 2 us after the ramp with its own final value, so a bias that
       never starts reads 0 % error.
     - serious
     - The final value is the conducting operating point at the same corner, held to 2.0 to 3.8 mA of
       M_gm current. Outside that range the bench reports 100 %.
     - benches/startup.sp (gm_current_ok, settle_error_pct). The fault startup_gate_tied in
       signoff/tidmix.toml ties the start-up gate to vss, and the CI run caught it. In
       ``signoff sim signoff/tidmix.toml startup --corner tt`` on a copy with that patch (schematic),
       M_gm carried 33 pA at 12 us and the bench printed 100 %. The bias started by itself only after
       13 us.
