PYTHON ?= python3
VENV := build/venv
BENCH ?= lo
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python
DRAWN := resco_detector resco_varactor resco_bandbank resco_core resco_ota resco_handover
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test pytest signoff signoff-cells sim plots layout extracted crossings bands clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# unit tests of the measurement code, then the whole sign-off and each drawn cell's
test: pytest signoff signoff-cells

pytest: setup
	python3 -m pytest -q tests

signoff: setup extracted model
	signoff run signoff/resco.toml

# The cells' configurations are short and run side by side, each on one core, once the
# whole-circuit sign-off is done. Each prints its table when all have finished.
signoff-cells: layout
	@mkdir -p build/signoff-cells
	@pids=""; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml -j 1 > build/signoff-cells/$$cell.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for cell in $(DRAWN); do cat build/signoff-cells/$$cell.log; done; \
	exit $$status

# every drawn cell's GDS, from its own script
layout: $(DRAWN:%=build/layout/%.gds)

# Magic leaves no GDS when its script stops on an error, and exits 0 all the same.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# the drawn cells as the whole-circuit benches simulate them
extracted: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds layout/merge_parallel.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/extracted/$*.log 2>&1 || (cat build/extracted/$*.log; exit 1)
	python3 layout/merge_parallel.py build/extracted/$*.spice $@

# the crossings of supply, temperature and passives, once outside CI (about 6 CPU hours; each
# of the twelve wake runs takes about 18 CPU minutes)
crossings: setup extracted
	status=0; \
	signoff sim crossings/resco_crossings.toml wake step lo --samples 0 --out build/crossings/benches || status=1; \
	signoff sim crossings/resco_crossings.toml tune --corner ss_passives_low,ff_passives_high --samples 0 --out build/crossings/tune || status=1; \
	exit $$status

# the wake bench on every band code at the points of crossings/resco_bands.toml, outside CI
# (33 runs, about 10 CPU hours)
bands: setup extracted
	signoff sim crossings/resco_bands.toml wake --samples 0 --out build/bands

# one bench at one corner, no mismatch samples
sim: setup extracted
	signoff sim signoff/resco.toml $(BENCH) --corner $(CORNER) --samples 0

# the lo and wake benches at tt, the drawn core and the model's tuning, for the plots in doc/
plots: setup extracted model
	signoff sim signoff/resco.toml lo wake --corner tt --samples 0 --out build/plots
	python3 -m measure.plot build/plots/spec/lo/tt/lo_2400.txt build/plots/spec/wake/tt/wake.txt doc
	$(PYTHON_EXE) layout/picture.py build/layout/resco_core.gds doc/core_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
	python3 -m measure.tuning_plot model/cards build/plots/tuning doc/tuning.png

# BEHAVIOURAL MODEL
# The cards are fitted by the model bench and committed, so model-cards runs only by hand.
MODEL_CORNERS ?= tt ss_cold ff_hot

.PHONY: model model-cards model-sequence

model: build/model/resco_model.osdi

build/model/resco_model.osdi: model/resco_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model-cards: setup extracted model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/resco.toml model --corner $$corner --samples 0 --out build/model/cards || exit 1; \
	  cp build/model/cards/spec/model/$$corner/resco_$$corner.model model/cards/ || exit 1; \
	done

model-sequence: setup model
	@mkdir -p build/model/sequence
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/model/sequence/.spiceinit
	cd build/model/sequence && ngspice -b $(CURDIR)/benches/model_sequence.sp > model_sequence.log 2>&1 || (cat model_sequence.log; exit 1)
	python3 -m measure.model_plot build/model/sequence/model_sequence_first.txt build/model/sequence/model_sequence.txt doc/model_sequence.png

# BAND SEARCH
# The RTL through OpenROAD-flow-scripts on sky130hd into build/flow, timed at slow and fast.
.PHONY: flow

flow: setup
	flow/run.sh
	python3 -m measure.flow --reports-only

# BAND SEARCH AFTER RESET
# One SAR on the whole circuit at CORNER, outside CI: a tune of the corner for the band ranges,
# then the search (about 40 minutes at tt, one ngspice thread).
.PHONY: sar

sar: setup extracted
	signoff sim crossings/resco_sar.toml tune --corner $(CORNER) --samples 0 --out build/sar/tune_$(CORNER)
	signoff sim crossings/resco_sar.toml sar --corner $(CORNER) --samples 0 --out build/sar/$(CORNER)

clean:
	rm -rf build

# TONE BENCH
# Tones on vref, vtune and vdd fitted to the core's frequency, against the pn bench's
# step-derived sensitivities, at each of TONE_CORNERS, outside CI (about 15 CPU minutes a
# corner), into doc/tone.md. The tone bench is no sign-off bench, so it runs from a copy of
# resco.toml's setup with the bench added. A pn run exits 1 where its estimate misses the
# phase-noise row, so only the record's own reading of each run's files decides.
TONE_CORNERS ?= tt ss_cold ff_hot

.PHONY: tone

tone: setup extracted
	@mkdir -p build/tone
	printf 'include = "signoff/resco.toml"\nname = "resco_tone"\n\n[[bench]]\nname = "tone"\ndeck = "benches/tone.sp"\npost = "python3 -m measure.tone"\nminutes = 40\n' > build/tone/resco_tone.toml
	for corner in $(TONE_CORNERS); do \
	  signoff sim build/tone/resco_tone.toml tone --corner $$corner --samples 0 --out build/tone/tone_$$corner || exit 1; \
	  signoff sim signoff/resco.toml pn --corner $$corner --samples 0 --out build/tone/pn_$$corner \
	    || echo "pn at $$corner exited with an error or a missed row; the record reads its files"; \
	done
	python3 -m measure.tone record build/tone doc/tone.md --corners $(TONE_CORNERS) \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches measure layout || echo ' with local changes')"
