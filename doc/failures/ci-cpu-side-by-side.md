# CI over its CPU budget with the worst-sample rows in

The CI run of e04e5b7 on a clean clone took 307.6 user CPU minutes and 59 minutes of wall time, twice the budget of 150 CPU minutes. The droop took about 29 minutes a corner against 14.5 in the run of 0e75564, and the trim bench 33 minutes.

signoff runs every point side by side, and the trim bench now starts up to six ngspice runs of its own, so most of the run had two to three times as many processes as cores. The cores share their execution units, so the same work took more CPU time, not only more wall time. A first clean-clone run, beside the session's own corner runs, went further and timed out the droop at 30 minutes.

The droop's time-out is now 60 minutes, which only keeps the run from failing. No fix for the budget has been tried yet: running fewer points at once and the trim bench's runs one after another are the next steps. The row stands in signoff/pending.

## Second attempt

For the CI run of 843fe54 the Makefile runs signoff with four points at once (JOBS, at most the machine's cores), the trim bench runs three ngspice processes at once, the chain's two-tones settle 30 ns instead of 100 ns, and the chain and droop decks use KLU. On the same clean-clone set-up the run took 227.6 user CPU minutes and 61.5 minutes of wall time, every configuration passing. The budget still does not hold: each droop corner took about 23 minutes, one thread each, and the model's 30 one-tone pairs 45 minutes. Both stand in signoff/pending with these figures.
