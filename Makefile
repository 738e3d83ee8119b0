# sanquadclock: the project's make targets.
#   make loop [CORNER=tt|ss|ff]   the whole transistor loop held in lock at one corner (lock bench)
#   make model [CORNER=tt|ss|ff]  the phase-domain model from the blocks measured at one corner (model bench)
#   make test                     unit tests, then the whole sign-off run (what CI runs)
CORNER ?= tt
CONFIG := signoff/sanquadclock.toml
PYTHON ?= python3
BENCHES := osc quad ron lock settle model pfdcp

.PHONY: loop test unit signoff $(BENCHES) review plots bringup layout datasheet rtl flow

loop:
	signoff sim $(CONFIG) lock --corner $(CORNER)

# One bench at one corner, as the sign-off run has it (make osc CORNER=ss).
osc quad ron settle model pfdcp:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q model/tests benches/tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

# The design-review runs that are no sign-off row (doc/design_review.rst): detector sweeps (R3, R4),
# rotation sense (P1), divider dummy (P2), tank ledger (R7), at the named corner.
review:
	SQC_CORNER=$(CORNER) $(PYTHON) benches/iqdet.py
	SQC_CORNER=$(CORNER) $(PYTHON) benches/p1_sense.py
	SQC_CORNER=$(CORNER) $(PYTHON) benches/p2_dummy.py
	$(PYTHON) benches/ledger.py

# The calibration logic: the tail map against spice/sqc_tail_map.txt, a clean Verilator lint,
# Yosys synthesis (read_slang), then its cocotb benches on Icarus as the sign-off run has them.
RTL_SRC := rtl/sqc_tail_map_pkg.sv $(filter-out rtl/sqc_tail_map_pkg.sv,$(sort $(wildcard rtl/*.sv)))
rtl:
	$(PYTHON) rtl/gen_tail_map.py --check
	verilator --lint-only -Wall --top-module sqc_logic $(RTL_SRC)
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL_SRC) --top sqc_logic; synth -top sqc_logic; check -assert; stat"
	@grep -A20 "=== sqc_logic ===" build/rtl/yosys.log | grep -E "cells|DFF" | head -3
	signoff sim $(CONFIG) rtl

# Phase noise by source at tt (doc/img/phase_noise_tt.png), drawn by the model bench.
plots:
	SQC_CORNER=tt $(PYTHON) benches/model.py --plot doc/img/phase_noise_tt.png

bringup layout datasheet flow:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1
