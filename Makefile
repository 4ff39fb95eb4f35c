CONFIG  := signoff/lane.toml
CORNER  ?= tt
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := lane model logic ac op demux sd tree loop channel flow converter clock

.PHONY: venv test unit signoff layout layout-plot eye bathtub chain sources offset-samples loop-sensitivity $(BENCHES)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# measurement tests, then the whole sign-off of the lane and of the drawn stage 1
test: venv layout
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=1; signoff run signoff/stage1.toml || status=1; exit $$status

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)

# stage 1 with its summing pair and trim DAC, drawn on the kit's PCells
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stage1.py

# redraws doc/stage1_layout.png from the built GDS
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# one bench at one corner, e.g. make ac CORNER=ss_hot
$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)


# chain and samplers at 800 mVppd, one corner
chain: venv
	signoff sim $(CONFIG) chain --corner $(CORNER) --at vin_mvppd=800

# rewrites the generated bench parts from their scripts
sources: venv
	$(PYTHON) benches/demux_source.py
	$(PYTHON) benches/channel_ladder.py
	$(PYTHON) benches/tree_source.py
	$(PYTHON) benches/converter_source.py

# redraws doc/lane_eye_tt.png from the last make lane
eye: venv
	$(PYTHON) benches/lane_plot.py build/signoff/lane.sim.lane/spec/lane/tt_vin_mvppd_25/lane.dat

# redraws doc/training_trace.png from the dark_nominal run of the last make logic
.PHONY: training-plot
training-plot: venv
	$(PYTHON) benches/training_plot.py build/signoff/lane.sim.logic/spec/logic/tt/closed_loop/dark_nominal.log

# redraws doc/bathtub_$(CORNER).png from the last make model at CORNER: 100000 bits of the model at 25 mVppd
bathtub: venv
	$(PYTHON) benches/bathtub.py --run build/signoff/lane.sim.model/spec/model/$(CORNER) --corner $(CORNER) \
		--out doc/bathtub_$(CORNER).png

# chain offset at code 32 with the loop held, 300 mismatch samples a corner
SAMPLES ?= 300
SAMPLE_CORNERS ?= tt ss_hot ss_cold ff_cold
offset-samples: venv
	status=0; for corner in $(SAMPLE_CORNERS); do \
		signoff sim -j 2 --out build/offset-samples/$$corner $(CONFIG) offset_samples --corner $$corner --samples $(SAMPLES) || status=1; \
	done; \
	$(PYTHON) tools/offset_samples.py build/offset-samples $(SAMPLE_CORNERS) --samples $(SAMPLES) || status=1; \
	exit $$status

# with-data loop sensitivity at 25 and 800 mVppd, one corner
loop-sensitivity: venv
	signoff sim -j 2 --out build/loop-sensitivity/$(CORNER) $(CONFIG) offset_sensitivity --corner $(CORNER) --at vin_mvppd=25,800

# full signal-detect search on mismatch samples, each sample at its trimmed code
SD_SAMPLES ?= 10
SD_CORNERS ?= tt ss_hot
.PHONY: sd-mismatch
sd-mismatch: venv
	status=0; for corner in $(SD_CORNERS); do \
		signoff sim -j 2 --out build/sd-mismatch/$$corner $(CONFIG) sd --corner $$corner --samples $(SD_SAMPLES) || status=1; \
	done; exit $$status

# rst_n release swept over 400 ps in 10 ps steps against four transistor trees, one mismatch sample a step
TREE_SWEEP_JOBS ?= 2
.PHONY: tree-release-sweep
tree-release-sweep: venv
	$(PYTHON) benches/tree_release_sweep.py --jobs $(TREE_SWEEP_JOBS)
