# hornbill-rx
CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/rx.toml
PAIR_CONFIG = signoff/slicer_pair.toml
PAIR_GDS = build/layout/slicer_pair.gds
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: lane model model-build train wake check test signoff pending figures channel-plot eye-plot setup crossed \
	slicer-gds slicer-layout layout-plot

setup:
	$(PYTHON) -m pip install --quiet numpy matplotlib pytest
	$(KLAYOUT_PYTHON) -c "import klayout.db, klayout.lay" 2>/dev/null || $(KLAYOUT_PYTHON) -m pip install --quiet klayout

# The lane and model benches take the binary of build/model/<key>/, whose key is a digest of the sources and
# the compile command, and build their own when the sources differ from it.
model-build: setup
	$(PYTHON) scripts/model_run.py --build-once

lane: setup model-build
	signoff sim $(CONFIG) lane --corner $(CORNER)

model: setup model-build
	signoff sim $(CONFIG) model --corner $(CORNER)

# train and wake run the logic on the model with the parameter file that the model bench's last run at tt
# wrote, and run that bench first when there is none
MODEL_PARAMS = build/signoff/rx.sim.model/spec/model/tt/model_params.txt

$(MODEL_PARAMS): | model-build
	signoff sim $(CONFIG) model --corner tt

train: setup $(MODEL_PARAMS)
	$(PYTHON) scripts/plot_training.py $(MODEL_PARAMS) doc/figures/training_tt.png --folder build/training \
		--title "cold training at +1000 ppm, model with the tt block runs (make train)"

wake: setup $(MODEL_PARAMS)
	$(PYTHON) scripts/model_run.py $(MODEL_PARAMS) --scenarios wake --folder build/wake

test: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, and the target fails if either fails. The pair's report is kept in a
# file while the lane configuration prints, and is printed once both have ended.
PAIR_LOG = build/signoff_slicer_pair.log

signoff: slicer-gds model-build
	status=0; \
	signoff run $(PAIR_CONFIG) > $(PAIR_LOG) 2>&1 & pair=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$pair || status=1; cat $(PAIR_LOG); \
	exit $$status

# drawn slicer pair
# The GDS is built here and never committed. LVS reads the pair's cells without their wire
# estimates, which the schematic runs of the lane keep until the extraction replaces them.
LVS_CELLS = slicer_pair slicer trim_dac sr_latch select_mux

slicer-gds: setup
	$(KLAYOUT_PYTHON) layout/slicer_pair.py --out $(PAIR_GDS)
	mkdir -p build/lvs
	for cell in $(LVS_CELLS); do grep -v '^Cwire' circuits/$$cell.spice > build/lvs/$$cell.spice || exit 1; done

layout-plot: slicer-gds
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(PAIR_GDS) doc/figures/slicer_pair_layout.png --width 700 --height 1000

slicer-layout: setup slicer-gds layout-plot
	signoff run $(PAIR_CONFIG) --only drc,lvs,pex
	signoff extract $(PAIR_CONFIG) slicer_pair
	signoff sim $(CONFIG) lane --corner tt -D pair_layout=$(PAIR_GDS)
	$(PYTHON) scripts/layout_summary.py build/signoff/slicer_pair/report.json build/signoff/rx.sim.lane/spec/values.csv

# crossed corners, outside CI
# Run one bench at a time, because the model bench already runs two ngspice decks at once. The offset
# bench runs on its own, because --samples would also draw mismatch samples of the other benches.
CROSSED_CORNERS ?= ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs
CROSSED_BENCHES ?= frontend_ac termination_precharge slicer_memory slicer_path pi model

crossed: setup
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 1 --out build/crossed
	signoff sim benches/crossed.toml offset --corner $(CROSSED_CORNERS) --samples 3 -j 1 --out build/crossed_offset

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

figures: channel-plot eye-plot

channel-plot: setup
	$(PYTHON) scripts/plot_channel.py

eye-plot: setup
	$(PYTHON) scripts/plot_eye.py build/signoff/rx.sim.lane/spec/lane/tt/lane doc/figures/eye_tt.png "transistor lane at tt, schematic (make lane)"
