# hornbill-rx
CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/rx.toml

.PHONY: lane check test signoff pending figures channel-plot eye-plot setup

setup:
	$(PYTHON) -m pip install --quiet numpy matplotlib pytest

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

figures: channel-plot eye-plot

channel-plot: setup
	$(PYTHON) scripts/plot_channel.py

eye-plot: setup
	$(PYTHON) scripts/plot_eye.py build/signoff/rx.sim.lane/spec/lane/tt/lane doc/figures/eye_tt.png "transistor lane at tt, schematic (make lane)"
