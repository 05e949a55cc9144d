PYTHON ?= python3
VENV := build/venv
BENCH ?= lo
CORNER ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test pytest signoff sim plots clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# unit tests of the measurement code, then the whole sign-off
test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run signoff/resco.toml

# one bench at one corner, no mismatch samples
sim: setup
	signoff sim signoff/resco.toml $(BENCH) --corner $(CORNER) --samples 0

# whole-circuit lo bench at tt and the datasheet plots
plots: setup
	signoff sim signoff/resco.toml lo --corner tt --samples 0
	python3 -m measure.plot build/signoff/resco.sim.lo/spec/lo/tt/lo.txt doc

clean:
	rm -rf build
