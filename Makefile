# tidmix: netlists, benches, tables and tests
PYTHON ?= python3
CONFIG := signoff/tidmix.toml
CORNER ?= tt
BENCH ?= chain

.PHONY: check test signoff main sim offsets same-offsets split netlists clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# whole chain at typical: untrimmed IIP2 and gain at the worst seed, small-signal gain and power
main:
	signoff sim $(CONFIG) iip2 --corner tt
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner, for example make sim BENCH=s11 CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# switch-pair and LO-buffer offsets of seeds 1 to 30, and the seed the IIP2 benches take
offsets:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.benches offsets

# the mismatch draw at one seed with the deck's sources set for DC and for the two-tone
same-offsets:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.benches same_offsets

# droop split into the input's RF tilt and the load's IF roll-off, from AC runs
split:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.split

netlists:
	$(PYTHON) circuits/gen/tidmix_switch.py
	$(PYTHON) circuits/gen/tidmix_corr.py

clean:
	rm -rf build
