PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= typ
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test unit signoff lane cal devices channel plots clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

build: setup
	mkdir -p build/check
	$(PY) channel/ladder.py --out build/check/ladder.sp
	cmp build/check/ladder.sp channel/ladder.sp
	iverilog -g2012 -Wall -o build/check/calibration.vvp tb/cal_replay.sv rtl/calibration.sv

unit: build
	$(PY) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(JOBS) || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

lane: setup
	$(PY) benches/lane.py lane --corner $(CORNER) --plot doc/eye_$(CORNER).png

cal: setup
	$(PY) benches/cal.py --corner $(CORNER)

devices: setup
	$(PY) benches/devices.py --corner $(CORNER)

channel: setup
	$(PY) channel/ladder.py
	$(PY) channel/plot_loss.py

clean:
	rm -rf build
