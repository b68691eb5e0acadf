# tidmix: netlists, benches, tables and tests
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/tidmix.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= chain

.PHONY: deps check test signoff worst-check main sim offsets same-offsets split netlists layout layout-png stability-no-miller crossings iip2-schematic im2-phase logic flow curves model model-gain model-corners worst-corners decomposition decomposition-seeds lobuf-area beat-fit spectrum iip2-hold datasheet clean

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
MODEL := build/model/tidmix_model.osdi
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/tidmix_*.tcl))

check: test signoff worst-check

# points that signoff runs side by side: the cores, at most four. Each ngspice run takes one core, and
# on this machine eight at once cost up to twice the CPU time of one alone (README, Run times).
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

# what the targets need on a fresh machine: ngspice from Debian, numpy, scipy and pytest from PyPI
deps:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "error: the sign-off command signoff is not installed"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: no sky130A kit under $(PDK_ROOT)"; exit 1; }
	@command -v openvaf >/dev/null || { echo "error: openvaf, which compiles the Verilog-A model, is not installed"; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages numpy scipy pytest

test: deps $(MODEL)
	$(PYTHON) -m pytest -q tests

signoff: deps layout $(MODEL)
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# the worst sample of the bench iip2_trim must be the one that the model bench of the same run ranks worst
worst-check:
	$(PYTHON) -m tidmix.model_bench check build/signoff/tidmix

# whole chain at typical: untrimmed IIP2 and gain at the worst seed, small-signal gain and power
main: deps
	signoff sim $(CONFIG) iip2 --corner tt
	signoff sim $(CONFIG) chain --corner tt

# the IIP2 rows on the schematic transistors, beside the CI figures on the extracted core
iip2-schematic: deps
	signoff sim $(CONFIG) iip2 --schematic -j 3
	signoff sim $(CONFIG) iip2_trim --schematic --corner tt

# one bench at one corner, for example make sim BENCH=s11 CORNER=ss_cold
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the DC offsets of seeds 1 to 30 at one corner and the seed they pick there (the benches pick at tt),
# and with MODEL=folder of a model run their rank correlation with the model's b2
offsets: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.offsets $(MODEL)

# the mismatch draw at one seed with the deck's sources set for DC and for the two-tone
same-offsets: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.benches same_offsets

# the stability bench on a copy of the project whose bias has lost its Miller capacitor
stability-no-miller:
	rm -rf build/no_miller && mkdir -p build/no_miller
	cp -r circuits tidmix benches build/no_miller/
	cd build/no_miller && patch -s -p1 < $(CURDIR)/tests/cases/stability_no_miller.patch
	cd build/no_miller && SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.stability

# each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md
crossings: deps layout
	$(PYTHON) -m tidmix.crossings --jobs 5

# S11 against frequency and gain against IF at the three corners, drawn into doc/plots
curves: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m tidmix.curves --jobs 3

# the Verilog-A model, compiled for ngspice's pre_osdi
$(MODEL): model/tidmix_model.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the model's untrimmed IIP2 over the 30 mismatch samples at typical, and the worst of them
model: deps layout $(MODEL)
	signoff sim $(CONFIG) model -j 3
	$(PYTHON) -m tidmix.model_bench summary build/signoff/tidmix.sim.model/spec/model

# the model's 30 samples at the slow and fast corners, kept out of CI for their CPU time
model-corners: deps layout $(MODEL)
	signoff sim $(CONFIG) model --corner ss_cold,ff_hot -j 6 --out build/signoff/model_corners
	$(PYTHON) -m tidmix.model_bench summary build/signoff/model_corners/spec/model ss_cold
	$(PYTHON) -m tidmix.model_bench summary build/signoff/model_corners/spec/model ff_hot

# the model's worst sample on the transistors at the slow and fast corners, kept out of CI for their CPU time
worst-corners: deps layout $(MODEL)
	signoff sim curves/tidmix_curves.toml worst --corner ss_cold,ff_hot -j 2 --out build/signoff/worst_corners

# IM2 of seeds 1 to 8 on the extracted core with each block's mismatch off in turn, written to doc/decomposition_CORNER.md,
# and the samples alone, written to doc/decomposition_seeds_CORNER.md
decomposition: deps layout $(MODEL)
	signoff sim curves/tidmix_curves.toml decomposition --corner $(CORNER)

decomposition-seeds: deps layout $(MODEL)
	signoff sim curves/tidmix_curves.toml decomposition_seeds --corner $(CORNER)

# one-tone shifts of seeds 1 to 8 with the LO buffer's widths scaled, written to doc/lobuf_area_CORNER.md
lobuf-area: deps layout
	signoff sim curves/tidmix_curves.toml lobuf_area --corner $(CORNER)

# the model's conversion gain against the transistors' at every corner
model-gain: deps layout $(MODEL)
	signoff sim $(CONFIG) model_gain -j 3

# IM2 against the beat at the IIP2 seed: b2_0, b2_m and f_m fitted at 5, 20 and 40 MHz, checked at 10 MHz
beat-fit: deps $(MODEL)
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.beat_fit --jobs 3

# the model's close-spaced spectrum from fresh transistor runs, written to doc/spectrum.png and doc/spectrum.md
spectrum: deps $(MODEL)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	SIGNOFF_CORNER=tt $(PYTHON) -m tidmix.close_spectrum --jobs 3

# the stretch row iip2_trimmed_corners, kept out of CI for its 32 CPU minutes
iip2-hold: deps layout $(MODEL)
	signoff sim curves/tidmix_curves.toml iip2_hold --corner ss_cold
	signoff sim curves/tidmix_curves.toml iip2_hold --corner ff_hot

# the datasheet's results table and model curves, from the last make check
datasheet: deps $(MODEL)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m tidmix.datasheet

# IM2 phase at the IIP2 seed against the beat, with the products that need no mismatch taken off
im2-phase: deps layout
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m tidmix.memory --beats 1,5,10,20,40 --jobs 4

# droop split into the input's RF tilt and the load's IF roll-off, from AC runs
split: deps layout
	signoff sim $(CONFIG) split --corner $(CORNER)

# the trim register's testbenches and synthesis check
logic:
	$(PYTHON) -m tidmix.logic

# the trim register through the kit's OpenROAD flow, with its violations and slack
flow:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m tidmix.flow

netlists:
	$(PYTHON) circuits/gen/tidmix_switch.py
	$(PYTHON) circuits/gen/tidmix_corr.py

# drawn blocks: each script runs in an empty folder, since Magic reads back a leftover generated cell
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl FORCE
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { echo "error: layout/$*.tcl wrote no $*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# pictures of the drawn blocks for the datasheet
layout-png: layout
	for block in $(LAYOUTS); do $(PYTHON_EXE) layout/png.py build/layout/$$block.gds doc/layout/$$block.png || exit 1; done

FORCE:

clean:
	rm -rf build
