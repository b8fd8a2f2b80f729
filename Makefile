PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl test unit signoff

all: ctrl layout
	$(SIGNOFF) sim signoff/ronphase.toml top --corner typ_1p20V_27C

include mk/ctrl.mk
include mk/layout.mk

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit: ctrl
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

ctrl: build/ctrl/ctrl_ready.vvp

build/ctrl/ctrl_ready.vvp: benches/ctrl_ready.sv rtl/ronphase_ctrl.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s ronphase_ctrl_ready -o $@ benches/ctrl_ready.sv rtl/ronphase_ctrl.sv
