# Tramp: simulation, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/tramp.toml
export TMPDIR := /tmp

.PHONY: all simulate check test-scripts test-ctrl signoff controls clean

all: simulate

include mk/cosim.mk

# whole amplifier at the typical corner, calibration included
simulate: cosim
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

check: cosim test-scripts test-ctrl signoff

test-scripts:
	$(PYTHON) -m pytest -q tests

test-ctrl:
	bash tests/ctrl/run.sh

# The open items are printed whatever the verdict, and the verdict sets the exit status.
signoff: cosim
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

controls: benches/static_controls.spice

benches/static_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py $@

clean:
	rm -rf build
