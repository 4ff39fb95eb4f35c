CONFIG  := signoff/lane.toml
CORNER  ?= tt
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := lane ac op demux sd tree loop channel

.PHONY: venv test unit signoff eye $(BENCHES)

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


# redraws doc/lane_eye_tt.png from the last make lane
eye: venv
	$(PYTHON) benches/lane_plot.py build/signoff/lane.sim.lane/spec/lane/tt_vin_mvppd_25/lane.dat
