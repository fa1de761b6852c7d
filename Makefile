# Tramp: simulation, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/tramp.toml
CORE_CONFIG := signoff/tramp_core.toml
export TMPDIR := /tmp

.PHONY: all simulate check test-scripts test-ctrl signoff flow controls plots clean

all: simulate

include mk/cosim.mk
include mk/layout.mk

# whole amplifier at the typical corner, calibration included
simulate: cosim layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

check: cosim layout test-scripts test-ctrl signoff

test-scripts:
	$(PYTHON) -m pytest -q tests

test-ctrl:
	bash tests/ctrl/run.sh

# The drawn core's configuration runs first, since it is short. The open items are printed
# whatever the verdicts, and either verdict failing fails the target.
signoff: cosim layout
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# controller through the stock OpenROAD flow, results under build/flow
flow:
	bash scripts/flow.sh

# datasheet plots, from the logs of the last sign-off run and from the built GDS
plots: layout
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/gds/tramp_core.gds --out doc/img/tramp_core_layout.png

controls: benches/static_controls.spice

benches/static_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py $@

clean:
	rm -rf build
