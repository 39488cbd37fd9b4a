PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= typ
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOGIC_RTL := rtl/serial_map.sv rtl/follow.sv rtl/calibration.sv rtl/synchroniser.sv rtl/prbs7_word.sv \
             rtl/serialiser.sv rtl/smitx_logic.sv

.PHONY: setup build test unit signoff lane cal devices channel plots clean crossed logic

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

build: setup
	mkdir -p build/check
	$(PY) channel/ladder.py --out build/check/ladder.sp
	cmp build/check/ladder.sp channel/ladder.sp
	iverilog -g2012 -Wall -o build/check/calibration.vvp tb/cal_replay.sv rtl/calibration.sv rtl/follow.sv
	verilator --lint-only -Wall $(LOGIC_RTL) --top-module smitx_logic
	yosys -q -l build/check/synth.log -p "read_slang $(LOGIC_RTL); synth -top smitx_logic; stat"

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

logic: build
	$(PY) benches/logic.py --out build/runs/logic

cal: setup
	$(PY) benches/cal.py --corner $(CORNER)

devices: setup
	$(PY) benches/devices.py --corner $(CORNER)

channel: setup
	$(PY) channel/ladder.py
	$(PY) channel/plot_loss.py

crossed: setup
	$(PY) benches/crossed.py --jobs $(JOBS)

clean:
	rm -rf build
