# PIPRA: eight-phase 3.0 GHz all-digital PLL on ASAP7.
#   make signoff   the main job: set-up, then `signoff run signoff/pipra.toml` (every bench at every corner)
#   make test      set-up, the unit tests, then the sign-off run; fails unless it ends SIGNOFF PASS or OPEN
#   make logic     the RTL benches alone (Verilator)
#   make setup     the Python packages into build/venv (the other targets do it first)
#   make unit      the unit tests alone (pytest, a minute)
#   make loop      the loop bench at one corner, as sign-off runs it (CORNER=tt by default; about an hour)
#   make crossings each block's shortest bench at the crossings of the ranges, outside CI (docs/crossings.md)
#   make plots     the datasheet plots: DCO tuning, phase noise, spacing and lock transients from the last sign-off run
SHELL   := /bin/bash
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_CACHE_DIR := $(abspath build/pip-cache)

.PHONY: setup signoff test unit logic loop crossings plots clean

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

CORNER ?= tt
loop: setup
	signoff sim signoff/pipra.toml loop --corner $(CORNER) 2>&1 | tee build/loop.log

test: unit signoff
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

crossings: setup
	mkdir -p build
	set -o pipefail; $(PY) benches/crossings.py 2>&1 | tee build/crossings.log

plots: setup
	$(PY) benches/plots.py build/signoff/pipra

clean:
	rm -rf build
