PYTHON ?= python3
VENV := build/venv
BENCH ?= lo
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := resco_detector resco_varactor resco_bandbank resco_core resco_ota
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test pytest signoff signoff-cells sim plots layout extracted crossings clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# unit tests of the measurement code, then the whole sign-off and each drawn cell's
test: pytest signoff signoff-cells

pytest: setup
	python3 -m pytest -q tests

signoff: setup extracted
	signoff run signoff/resco.toml

signoff-cells: layout
	status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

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

# one bench at one corner, no mismatch samples
sim: setup extracted
	signoff sim signoff/resco.toml $(BENCH) --corner $(CORNER) --samples 0

# whole-circuit lo bench at tt and the datasheet plots
plots: setup extracted
	signoff sim signoff/resco.toml lo --corner tt --samples 0
	python3 -m measure.plot build/signoff/resco.sim.lo/spec/lo/tt/lo.txt doc

clean:
	rm -rf build
