PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG = signoff/nikso.toml

.PHONY: venv setup lane lane-wire2x lane-half wire-runs wire-loads model bathtub jtol pi-plot flow lane-all crossings test unit signoff pending plots generated clean model-params budget cm-scan

# a fresh environment from requirements.txt, which .ci/run uses too, ahead of the machine's
# Python for every recipe and for the benches that signoff starts
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
venv:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt

setup: $(VENV)/bin/activate
$(VENV)/bin/activate: requirements.txt
	$(MAKE) --no-print-directory venv

# LANE
# block decks, the logic trained on the model, then the transistor lane on the trained codes
lane: setup
	$(PYTHON) bench/model.py --lane --corner $(CORNER) --plot doc/eye_$(CORNER).png

model: setup
	$(PYTHON) bench/model.py --corner $(CORNER) --trace-plot doc/training_$(CORNER).png \
		--relock-plot doc/relock_$(CORNER).png

# bit errors of the model against the sampling phase, 100,000 bits a point
bathtub: setup
	$(PYTHON) bench/bathtub.py --corner $(CORNER) --plot doc/bathtub_$(CORNER).png

# largest sinusoidal jitter without error on the model at 300 ppm, 200,000 bits a point
jtol: setup
	$(PYTHON) bench/jtol.py --corner $(CORNER) --plot doc/jtol_$(CORNER).png

# the interpolator's phase table from a pi bench run folder
PI_RUN ?= build/signoff/nikso/spec/pi/$(CORNER)
pi-plot: setup
	$(PYTHON) bench/plot_pi.py $(PI_RUN)/phase_table.txt --plot doc/pi_phase_$(CORNER).png

lane-all:
	$(SIGNOFF) sim $(CONFIG) lane

# the lane at tt with every wire load doubled, in the model's parameter decks as in the lane
# (signoff passes wire_scale to the bench's decks through its header; the figures are in its log)
lane-wire2x: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt --at wire_scale=2 --out build/lane_wire2x
	@cat build/lane_wire2x/spec/lane/tt_wire_scale_2.0/command.log

# 8 Gb/s on 4 GHz clocks with HALF high, on the code of the half-speed phase table centred on
# the pulse (outside CI)
lane-half: setup
	$(PYTHON) bench/halfspeed.py --corner tt

# every margin of doc/wire_loads.rst at one and two times the wire load, into build/wires
wire-runs: setup
	$(PYTHON) bench/wire_runs.py --out build/wires

# static code-0 and code-2 windows over 0.35 to 0.55 V of line common mode, for the datasheet
cm-scan: setup
	$(PYTHON) bench/hysteresis.py --corner $(CORNER) --scan --out build/cm_scan/$(CORNER)

# doc/wire_loads.rst from the runs under build/wires
wire-loads:
	$(PYTHON) bench/wire_loads.py --runs build/wires --out doc/wire_loads.rst

# block benches at the crossings of the ranges, outside CI (doc/corners.rst)
crossings: setup
	$(PYTHON) bench/crossings.py

# LOGIC FLOW
# the logic through the stock OpenROAD flow on ASAP7, then its page and the routed layout's picture
flow:
	$(PYTHON) bench/flow.py --out build/flow
	$(PYTHON) doc/gen_logic_flow.py build/flow

# MODEL PARAMETERS AND BUDGET
model-params: setup
	$(PYTHON) bench/lib/model_params.py --corner $(CORNER) --out build/model_params/$(CORNER)

budget: setup
	$(PYTHON) model/budget.py build/model_params/tt/figures.txt tests/cases/budget/ci_24dca01_tt.txt

# TESTS
# every test runs, on as many workers as the machine has cores; the tests of one file stay on
# one worker, because some share a Verilator build folder
unit: setup
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadfile tests

# the pending list is printed whatever the verdict
test: unit
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# PLOTS
plots: setup
	$(PYTHON) bench/plot_channel.py

clean:
	rm -rf build

# GENERATED FILES
generated:
	$(PYTHON) spice/gen_pi.py
	$(PYTHON) bench/decks/gen_pi_code.py
	$(PYTHON) bench/decks/gen_model_pi.py
