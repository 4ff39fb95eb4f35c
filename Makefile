CONFIG  := signoff/lane.toml
CORNER  ?= tt
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := lane model logic ac op demux sd tree loop channel

.PHONY: venv test unit signoff eye chain sources offset-samples loop-sensitivity $(BENCHES)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# measurement tests, then the whole sign-off
test: venv
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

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

# redraws doc/lane_eye_tt.png from the last make lane
eye: venv
	$(PYTHON) benches/lane_plot.py build/signoff/lane.sim.lane/spec/lane/tt_vin_mvppd_25/lane.dat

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
.PHONY: tree-release-sweep
tree-release-sweep: venv
	$(PYTHON) benches/tree_release_sweep.py --jobs 2
