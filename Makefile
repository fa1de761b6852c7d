# Tramp: simulation, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/tramp.toml
CORE_CONFIG := signoff/tramp_core.toml
export TMPDIR := /tmp

.PHONY: all simulate check test-scripts signoff flow controls plots record-calibration record-spectrum record-drift \
	record-settling record-loop-drift clean

all: simulate

include mk/cosim.mk
include mk/layout.mk

# whole amplifier at the typical corner, calibration included
simulate: cosim layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

check: cosim layout test-scripts signoff

test-scripts:
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs beside the whole amplifier's, and its report is printed
# after it. The open items are printed whatever the verdicts, and either verdict failing fails
# the target.
signoff: cosim layout
	@status=0; mkdir -p build; \
	$(SIGNOFF) run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	cat build/signoff_core.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# controller through the stock OpenROAD flow, results under build/flow
flow:
	bash scripts/flow.sh

# datasheet plots, from the logs of the last sign-off run and from the built GDS
plots: layout
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON_EXE) scripts/plot_layout.py --gds build/gds/tramp_core.gds --out doc/img/tramp_core_layout.png

# Records on the real-number model, outside make check. Each runs the model bench at CORNER for
# its parameters. The plots of the typical corner go to doc/img, the others stay under build.
CORNER ?= tt
RECORD_RUN = build/records/model_$(CORNER)
RECORD_PARAMS = $(RECORD_RUN)/spec/model/$(CORNER)/tramp_model.params
RECORD_IMG = $(if $(filter tt,$(CORNER)),doc/img,build/records/img_$(CORNER))
RECORD_SUFFIX = $(if $(filter tt,$(CORNER)),,_$(CORNER))

define model_params
	rm -rf $(RECORD_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(RECORD_RUN)
	@test -s $(RECORD_PARAMS) || { echo "record: the model bench wrote no $(RECORD_PARAMS)"; exit 1; }
	mkdir -p $(RECORD_IMG)
endef

record-calibration: layout
	$(model_params)
	$(PYTHON) scripts/record_calibration.py --params $(RECORD_PARAMS) --corner $(CORNER) \
		--work build/records/calibration_$(CORNER) \
		--histogram $(RECORD_IMG)/calibration_residuals$(RECORD_SUFFIX).png \
		--waveform $(RECORD_IMG)/calibration$(RECORD_SUFFIX).png

record-spectrum: layout
	$(model_params)
	$(PYTHON) scripts/record_spectrum.py --params $(RECORD_PARAMS) --corner $(CORNER) \
		--work build/records/spectrum_$(CORNER) --plot $(RECORD_IMG)/model_spectrum$(RECORD_SUFFIX).png

# Offset servos on the model: the output DC after 12 dB GAIN steps with and without the fast mode
record-settling: layout
	$(model_params)
	$(PYTHON) scripts/record_settling.py --params $(RECORD_PARAMS) --corner $(CORNER) \
		--work build/records/settling_$(CORNER) --table build/records/settling_$(CORNER).md \
		--plot $(RECORD_IMG)/settling$(RECORD_SUFFIX).png

# Offset drift after calibration, on the transistors: 30 mismatch samples at tt, each trimmed at
# 27 C and read at 27, -40 and 85 C with the trim held.
DRIFT_RUN = build/records/drift
JOBS ?= 2

record-drift: layout
	$(SIGNOFF) sim benches/drift.toml drift --corner tt --samples 30 -j $(JOBS) --out $(DRIFT_RUN)
	$(PYTHON) scripts/record_drift.py $(DRIFT_RUN) --samples 30 --table $(DRIFT_RUN)/drift_table.md

# The drift record's residuals on the model after a calibration at 27 C, servos on and off. It
# reads the drift record's run and makes that first if it is missing.
record-loop-drift: layout
	@test -s $(DRIFT_RUN)/drift_table.md || $(MAKE) record-drift
	$(model_params)
	$(PYTHON) scripts/record_loop_drift.py --params $(RECORD_PARAMS) --corner $(CORNER) --drift-run $(DRIFT_RUN) \
		--work build/records/loop_drift_$(CORNER) --table build/records/loop_drift_$(CORNER).md

controls: benches/static_controls.spice benches/startup_controls.spice benches/stb_nodesets.spice \
	benches/code14_start.spice benches/iq_controls.spice benches/startup_iq_controls.spice \
	benches/iq_code14_start.spice benches/dcoc_step_controls.spice

benches/static_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py $@

benches/startup_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --startup $@

benches/stb_nodesets.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --stb $@

benches/code14_start.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --code14 $@

benches/iq_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --iq $@

benches/startup_iq_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --iq --startup $@

benches/iq_code14_start.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --iq --code14 $@

benches/dcoc_step_controls.spice: scripts/gen_static_controls.py
	$(PYTHON) scripts/gen_static_controls.py --step $@

clean:
	rm -rf build
