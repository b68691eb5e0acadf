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
     - The iip2_trim bench lets the model choose the code from those phasors and prints
       predicted_residual_pct and model_error_pct beside the trimmed figure. On the schematic at seed 14
       (``make iip2-schematic``) the model chose code -2 and missed the trimmed chain by 4.4 % of the
       untrimmed IM2, over the plan's 3 %, and the row read +60.5 dBm.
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
     - tests/test_model.py feeds the compiled model a two-tone with a known b2 per squared magnitude and gets the
       expected IIP2 within 0.1 dB.
   * - R4
     - Two output poles and a 2.40 GHz input resonance give 0.8 to 1.1 dB of droop at ss_cold.
     - serious
     - One dominant pole at 700 MHz or above, R_f pole above 2 GHz, input resonance near 2.44 GHz.
     - The droop row at every corner, on the extracted core. The first cut missed at ss_cold
       (0.87 dB), where the input peak follows the MIM corner. The third attempt (lower input Q, peak
       near 2.5 GHz, R_f at 47 ohm) meets it; the failure note "Droop at ss_cold from the MIM corner"
       keeps all three. The split bench gives the input tilt and the load's roll-off at each corner.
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
       (tests/test_selection.py); the iip2_model_worst row over 30 samples.
   * - R8
     - One 250 ohm res_high_po per side gives 0.5 % load imbalance sigma.
     - serious
     - Four parallel 1 kohm units of 5.73 um per side, interleaved.
     - The iip2_model_worst row, whose split run includes the load's mismatch.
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
     - The stretch row iip2_trimmed_corners, run by ``make iip2-hold`` outside CI for its CPU time:
       +49.7 dBm at ss_cold and +76.1 dBm at ff_hot with code 0 from tt (extracted core).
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
       its log; the chain's two-tone settles 30 ns, where one 150 ns run at seed 9 read the IIP2 within
       0.14 dB of the window at 100 ns (failure note "Shorter settling in the two-tone reads the IIP2 off").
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
     - The five core blocks are drawn, and signoff/tidmix.toml names their layouts, so the gain and S11
       rows (and every other row) run on the extracted core at every corner.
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
   * - V1
     - The bias's threshold loop had no stability row, so a change of its devices or of the Miller
       capacitor could leave it ringing at a corner with every row green.
     - serious
     - The stability bench opens the loop for AC at the gate of xvt_source (pvt is a diode node, so a
       series source there reads the loop gain), in its own copy of the bias inside the whole
       tidmix_top, and confirms the margin with a current step into vt on the unbroken loop.
     - The stability row at every corner (tidmix/stability.py, tests/test_stability.py). ``make
       stability-no-miller`` runs the bench on a copy whose Miller capacitor is taken out: at tt it
       read -65.5 degrees at 689 MHz and 288 % step overshoot, against 89.3 degrees at 12.1 MHz and no
       overshoot with the capacitor (schematic).
   * - V2
     - The trim left a residual at right angles to the array at tt and the IIP2 seed, and stopped near
       +55.4 dBm whatever the code.
     - serious
     - Diagnosed as the fifth-order product 3 f1 - 2 f2 of the bench tones, which lands on the 20 MHz
       bin with no mismatch; the IM2 that mismatch makes has no memory. The lower input Q of the
       third droop attempt lowers the product by 7 dB.
     - The failure note "Fifth-order product in the IM2 bin" with its runs; ``make im2-phase`` for the
       phase against the beat; the iip2_trim bench at tt.
   * - V3
     - The droop at ss_cold had one recorded attempt.
     - serious
     - Two more attempts, at the cause (the MIM corner moves the input peak).
     - The droop row (0.40 dB at ss_cold in the CI run of 0e75564, at a 5 ps step cap), the failure notes
       "Droop at ss_cold from the MIM corner" (four attempts, the fourth Lg at 4.35 nH) and "Droop bench
       read 0.05 dB low at its 10 ps step cap".
   * - V4
     - CI would pass 30 minutes once the extracted core runs, with 6 of each IIP2 bench's 10 minutes in
       DC offset sweeps that fell back to gmin stepping.
     - moderate
     - The buffer trips come from one slow transient ramp per seed (about 4 s against 12 s on the
       schematic). On the extracted core a ramp takes about 8 s, so the IIP2 benches take 8 minutes.
       With the model, the register and the faults in, the CI run of 0e75564 took 148 CPU minutes and
       31.7 minutes on 8 cores, the model's 30 samples without their large-tone window.
     - The measured run times in the README. The droop keeps its 1.1 us record, because a coherent
       1 MHz bin needs a whole 1 us window and a least-squares fit over half a cycle moved the 1 MHz
       gain by 0.19 dB on the same record (droop at tt, schematic).
   * - V5
     - The noise estimate left out the load, whose noise lies at IF.
     - minor
     - The noise bench adds the load's differential noise at 40 MHz, referred to the pin through the
       conversion gain that the same deck measures, with both sidebands of the source.
     - The nf stretch row (benches/noise.sp, tests/test_post.py).
   * - V6
     - A fresh machine needed a third set-up command.
     - minor
     - ``make deps``, a prerequisite of every target that simulates, installs ngspice and the Python
       packages where they are missing.
     - .ci/run, which calls ``make check``.
   * - W1
     - A trim code chosen at the close-spaced beat fails the row at 20 MHz.
     - serious
     - The row's code is chosen at the bench's 20 MHz beat.
     - The iip2_trim bench lets the compiled model choose the code at 20 MHz and prints the residual that
       the same code leaves at 1 MHz (close_residual_pct); tests/test_trim.py.
   * - W2
     - The trim gains a fixed amount, so a poorer seed or a re-dealt sample trims below +50 dBm.
     - serious
     - The floor that held the trim is lowered at its source (V2); the load is drawn A B B A A B B A;
       the IIP2 rows run on the extracted core and pick their seed afresh from it.
     - The iip2_trimmed row on the extracted core; ``make iip2-schematic`` gives the schematic figures.
   * - W3
     - A voltage break at the Miller node reads a false margin.
     - serious
     - The loop is opened at the gate of xvt_source, never at sense.
     - tests/test_stability.py checks that the copy opens only that gate; the stability row.
   * - W4
     - b2(f) cannot be fitted from two beats above its corner.
     - moderate
     - Three beats, one below the corner, with a check beat.
     - ``make beat-fit`` (5, 20 and 40 MHz, 10 MHz kept out as the check) found no memory: 2.3 degrees and
       4.1 % across the beats, 2.1 % off at the check. tests/test_beat_fit.py covers the fit, its refusal of
       beats all above the corner, and short or garbled records.
   * - W5
     - The CPU budget did not close on a 2-core machine.
     - serious
     - Offsets from a transient ramp, faults on short benches, the whole run measured.
     - The measured run times in the README.
   * - X1
     - The IIP2 seed has little IM2, so the trimmed row never exercises the trim.
     - serious
     - The specification's rule and rows stay; project rows at the model's worst sample of the 30, untrimmed
       and trimmed with a code from the chain's own phasor.
     - The rows worst_untrimmed and worst_trimmed, printed by the iip2_trim bench in CI (tt);
       ``make worst-check`` fails CI when the model bench ranks another sample worst than the one that
       bench ran.
   * - X2
     - The model's per-sample IM2 missed the transistors by -3.7 to +9.4 dB.
     - serious
     - Each sample's b2 from its one-tone shift (Z3).
     - ``make decomposition`` prints the model against the chain at seeds 1 to 8 (doc/decomposition_tt.md,
       _ss_cold.md, _ff_hot.md); the row worst_model_error in CI.
   * - X3
     - The worst sample had 3 dB of margin at ss_cold, and no row saw it.
     - serious
     - The model's 30 samples and the worst sample's transistor runs at ss_cold and ff_hot.
     - ``make model-corners`` and ``make worst-corners``, outside CI for their CPU time, listed in
       signoff/pending with their figures.
   * - X4
     - The model had no fifth-order term.
     - moderate
     - a5 ``|x|^4 xi`` in the model, fitted from the chain without mismatch.
     - tests/test_fifth.py recovers a known a5 from synthetic records and from the compiled model; the
       worst-sample rows and the decomposition carry a5. The 30-sample bench leaves it out (signoff/pending).
   * - X5
     - CI used 148 of its 150 CPU minutes with one mode.
     - serious
     - Seed pick from DC sweeps, a shorter chain bench, the corner runs of the new rows in make targets;
       two-tones settling 30 ns, KLU, four signoff points and three trim runs at once.
     - The measured run times in the README: 227.6 CPU minutes in the CI run of 843fe54, still over the
       budget (signoff/pending, ci_cpu_150 and ci_single_mode_125).
   * - X6
     - trim.py was a grab-bag, and three modules imported in a circle.
     - minor
     - One module a job (trim, hold, beat_fit, close_spectrum, model, model_blocks, model_bench, seeds);
       imports go one way.
     - Reading the package; nothing imports tidmix.benches.
   * - Y1
     - The IM2 sum left out the term that dominates.
     - serious
     - The decomposition with each block's mismatch turned off in turn, and the one-tone shift in place of
       a sum of offsets.
     - ``make decomposition`` (tt); tests/test_decompose.py checks that the switch goes off inside one
       block only.
   * - Y2
     - A trim code from the sum could not hold +50 dBm at the worst sample.
     - serious
     - Every trimmed row takes b2 from the chain's own code-0 phasor less the chain's phasor without
       mismatch, so the code cancels b2 + b2_trim and not the fifth-order product.
     - The iip2_trim bench, for both of its samples; tests/test_trim.py (the code with the floor taken off, and the
       prediction with it put back); tests/test_datasheet.py holds the sign of the datasheet's bit weights,
       and ``make datasheet`` refuses a run whose model code at the IIP2 seed differs in sign from the
       trim bench's (failure note "Datasheet trim codes of the wrong sign").
   * - Y4
     - The droop could not fit its planned CPU time.
     - serious
     - The droop is budgeted at its measured cost; the project's corner runs went to make targets; KLU
       in the droop deck. reltol 1e-3 moved the droop by 0.03 dB and was not taken.
     - The measured run times in the README: about 23 minutes a corner in the CI run of 843fe54, over
       the 20 minutes a bench (signoff/pending, ci_cpu_150).
   * - Y5
     - The IIP2 and model runs were undercounted and depended on each other.
     - serious
     - Each bench runs what it needs; the iip2_trim bench runs the chain without mismatch once for both
       of its samples; every run counted.
     - The README's table of run times.
   * - Z1
     - Per-sample transients were budgeted far below their cost.
     - serious
     - Seed pick from DC sweeps at tt; per-sample transients only in the model and trim benches; the
       corner runs of the 30 samples in a make target.
     - The measured run times in the README; signoff/pending. The one-tone runs keep 20 LO periods of
       settling: read from the 30 records of the CI run of e04e5b7, 10 periods move every shift by about
       1.9 uV (README, Run times).
   * - Z2
     - The worst sample might lie outside the array's reach.
     - serious, not confirmed
     - The share of full scale that the code uses is printed beside the trimmed row.
     - worst_full_scale_pct of the iip2_trim bench in CI.
   * - Z3
     - An LO-only split cannot hold the model within 1.5 dB.
     - serious
     - Each sample's b2 from the output's one-tone shift less the run without mismatch.
     - tests/test_onetone.py (a known shift in either order of the runs, truncated and garbled records);
       the model bench; ``make decomposition``.
   * - Z4
     - The corner rows rested on a method checked only at tt.
     - serious
     - The decomposition also at ss_cold and ff_hot, with the model's error at each seed.
     - ``make decomposition-seeds CORNER=...`` at tt, ss_cold and ff_hot on the present circuits
       (doc/decomposition_seeds_tt.md, doc/decomposition_seeds_ss_cold.md and
       doc/decomposition_seeds_ff_hot.md, commit 6f1aa5b); the misses at seed 4 stand in signoff/pending
       as model_floor_angle. ``make worst-corners`` runs the worst sample of tt at the other corners.
   * - Z5
     - The specification's seed was no longer one fixed seed.
     - serious
     - One seed, picked at tt in every bench from DC sweeps that take in every LO stage's trip point.
       Drive is left out; tidmix/offsets.py says why.
     - tidmix/seeds.py turns every bench's header to tt for the pick; tests/test_offsets.py and
       tests/test_selection.py; ``make offsets CORNER=...`` prints a corner's own pick for information.
