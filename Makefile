PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: setup lane lane-all test unit signoff pending plots generated clean

setup:
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

# LANE
lane: setup
	$(PYTHON) bench/lane.py --corner $(CORNER) --plot doc/eye_$(CORNER).png

lane-all:
	$(SIGNOFF) sim signoff/nikso.toml lane

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict
test: unit
	$(SIGNOFF) run signoff/nikso.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff:
	$(SIGNOFF) run signoff/nikso.toml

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
