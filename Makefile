# cerslope build and checks

SHELL := /bin/bash
SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test pytest signoff pending corners crossings datasheet clean

all: typ

include rtl/rules.mk
include layout/core.mk
include flow/flow.mk
include model.mk

build/venv/.done: requirements.txt
	rm -rf build/venv
	$(SYSTEM_PYTHON) -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# codes for 0.45, 0.9 and 1.35 V at typical
# A row that fails makes signoff sim exit 1, which pipefail keeps past tee.
typ: build/venv/.done build/cosim/cerslope_cosim.so build/layout/ramp.gds
	set -o pipefail; signoff sim signoff/cerslope.toml convert --corner typical | tee build/typ.log
	$(PYTHON) -m cerslope.typ build/typ.log

pytest: build/venv/.done
	$(PYTHON) -m pytest -q tests

signoff: build/venv/.done build/cosim/cerslope_cosim.so build/ctrl/cerslope_ctrl_gates.sp build/layout/ramp.gds
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending (not met or not built yet):"
	@cat signoff/pending

test: pytest logic-bench layout-rules signoff

# sweeps outside CI, written up in doc/corners.rst and doc/crossings.rst
corners crossings: build/venv/.done build/cosim/cerslope_cosim.so build/layout/ramp.gds
	$(PYTHON) -m cerslope.sweep $@

# datasheet runs: the date and revision of the runs, the model bench and
# the converter, start-up, transfer and iref pin benches at each corner, the
# full code sweep at typical, then the document and its plots
# signoff sim also holds the typical-only code rows at slow and fast and
# exits 1 there, so its status is not used. The generator fails on any
# figure that a run did not print.
DATASHEET_CORNERS := typical slow fast
DATASHEET_BENCHES := model convert startup transfer iref_pin

datasheet: build/venv/.done build/cosim/cerslope_cosim.so build/layout/ramp.gds
	rm -rf build/datasheet && mkdir -p build/datasheet
	echo "$$(date -u +%F) $$(git rev-parse --short HEAD)" > build/datasheet/made
	@for corner in $(DATASHEET_CORNERS); do for bench in $(DATASHEET_BENCHES); do \
	  signoff sim signoff/cerslope.toml $$bench --corner $$corner --out build/datasheet/$${bench}_$$corner \
	    > build/datasheet/$${bench}_$$corner.log 2>&1 & \
	done; done; wait; grep -h "^row " build/datasheet/*.log
	$(MAKE) --no-print-directory inl-full CORNER=typical
	$(PYTHON) -m cerslope.datasheet

clean:
	rm -rf build
