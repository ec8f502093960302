# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7.
#   make signoff   the main job: set-up, then `signoff run signoff/pipra.toml` (every bench at every corner)
#   make test      set-up, the unit tests, then the sign-off run; fails unless it ends SIGNOFF PASS or OPEN
#   make logic     the RTL benches alone (Verilator)
#   make loop      the loop bench's 200-cycle transistor main run at tt (about three hours of one core)
#   make plots     the datasheet plots: DCO tuning from the last sign-off run, the lock transient from make loop
SHELL   := /bin/bash
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_CACHE_DIR := $(abspath build/pip-cache)

.PHONY: setup signoff test unit logic loop plots clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

signoff: setup
	signoff run signoff/pipra.toml 2>&1 | tee build/signoff.log
	@tail -1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

unit: setup
	$(PY) -m pytest -q tests

logic: setup
	bash benches/logic.sh

loop: setup
	PIPRA_LOOP_FULL=1 signoff sim signoff/pipra.toml loop --corner tt 2>&1 | tee build/loop.log

test: unit signoff
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

plots: setup
	$(PY) benches/plots.py build/signoff/pipra build/signoff/pipra.sim.loop/spec/loop/tt

clean:
	rm -rf build
