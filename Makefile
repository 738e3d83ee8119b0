# sanquadclock: the project's make targets.
#   make loop [CORNER=tt|ss|ff]   the whole transistor loop held in lock at one corner (lock bench)
#   make model [CORNER=tt|ss|ff]  the phase-domain model from the blocks measured at one corner (model bench)
#   make test                     the C tests and bring-up, unit tests, the drawn core, both sign-off runs, the datasheet (what CI runs)
#   make layout                   the drawn cells (core, tail bank, coarse trim): Magic scripts, DRC, extraction, netgen LVS
#   make bringup [CORNER=tt|ss|ff] the C bring-up (fw/) on the logic around the plant: a normal start, a trim out of range
#   make fw-test                  the C bring-up's unit tests on a fake register file
#   make flow                     the logic through ORFS (sky130hd): setup and hold slack, violations
#   make cpu-table                CPU-seconds by bench and corner of the last sign-off run (benches/cpu_table.py)
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/sanquadclock.toml
CORE_CONFIG := signoff/sqc_qvco_core.toml
PYTHON ?= python3
BENCHES := osc quad ron lock settle model pfdcp

.PHONY: loop test unit signoff $(BENCHES) review crossings plots bringup fw-test gds layout datasheet rtl flow cpu-table

loop: layout
	signoff sim $(CONFIG) lock --corner $(CORNER)

# One bench at one corner, as the sign-off run has it (make osc CORNER=ss), on the drawn core's
# extraction (make layout draws, checks and extracts it first).
osc quad ron settle model pfdcp: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q model/tests benches/tests

# Where the last sign-off run's CPU went: a Markdown table by bench and corner, the faults' reruns,
# wall start and end of each (benches/cpu_table.py; RUN= another run's folder).
RUN ?= build/signoff/sanquadclock
cpu-table:
	$(PYTHON) benches/cpu_table.py $(RUN)

# Both configurations: the drawn core alone (kind analog: DRC, LVS, extraction, its row), then
# the whole IP with the core's extraction in every bench that holds it. Both always run.
signoff: layout
	@status=0; signoff run $(CORE_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

test: fw-test bringup unit signoff datasheet

# Each block's shortest bench at the crossings of the specification's ranges (by hand, never in
# CI): doc/crossings.md, generated.
crossings:
	$(PYTHON) benches/crossings.py

# The design-review runs that are no sign-off row (doc/design_review.rst): detector sweeps (R3, R4),
# rotation sense (P1), divider dummy (P2), tank ledger (R7), the oscillator's start senses and trim
# ends, the tail window (L1), at the named corner.
review: layout
	SQC_CORNER=$(CORNER) $(PYTHON) benches/osc.py --review
	SQC_CORNER=$(CORNER) $(PYTHON) benches/quad.py --window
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

# The drawn cells (layout/): the core, the tail bank and the coarse trim segment. Each cell's Magic script writes
# build/layout/CELL.gds and .mag, then Magic extracts it (capacitance only) and runs its full DRC
# rules, and netgen matches the extraction against spice/CELL.spice with the kit's setup (the
# schematic with ngspice's inline ';' comments cut off, which netgen's reader takes for terminals,
# and res_high_po w=0.35 written as the kit's fixed-width res_high_po_0p35, the same model, which
# is what Magic extracts; signoff's lvs takes either).
# Fails on any DRC error, an LVS mismatch or a missing output; prints each cell's wiring
# capacitance by net (layout/wiring_caps.py: all, and the part the script draws), and writes its
# build/extracted/CELL.spice (signoff extract), the netlist the benches take by hand.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout
DRAWN := sqc_qvco_core sqc_tail_bank sqc_trim_coarse
# (make gds: the drawings alone, as the layout fault's build remakes them)
gds:
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)/lvs
	@for c in $(DRAWN); do \
		echo "draw $$c"; \
		( cd $(LAYOUT) && LAYOUT_DIR=. $(MAGIC) ../../layout/$$c.tcl </dev/null >draw_$$c.log 2>&1 ) \
			|| { tail -20 $(LAYOUT)/draw_$$c.log; exit 1; }; \
		test -s $(LAYOUT)/$$c.gds && test -s $(LAYOUT)/$$c.mag || exit 1; \
	done

layout: gds
	cp $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $(LAYOUT)/lvs/
	@for c in $(DRAWN); do \
		echo "check $$c"; \
		( cd $(LAYOUT) && CELL=$$c $(MAGIC) ../../layout/check_layout.tcl </dev/null >check_$$c.log 2>&1 ) \
			|| { tail -20 $(LAYOUT)/check_$$c.log; exit 1; }; \
		test -s $(LAYOUT)/$$c.spice && test -s $(LAYOUT)/$${c}_lvs.spice && test -s $(LAYOUT)/$${c}_hier.spice || exit 1; \
		grep "^drc" $(LAYOUT)/check_$$c.log; \
		grep -q "^drc errors = 0$$" $(LAYOUT)/check_$$c.log || { echo "make layout: DRC errors in $$c"; exit 1; }; \
		sed -e 's/[[:space:]]*;.*$$//' -e 's/sky130_fd_pr__res_high_po w=0.35 /sky130_fd_pr__res_high_po_0p35 /' spice/$$c.spice > $(LAYOUT)/lvs/$${c}_schematic.spice; \
		( cd $(LAYOUT) && netgen -batch lvs "$${c}_lvs.spice $$c" "lvs/$${c}_schematic.spice $$c" \
			lvs/sky130A_setup.tcl lvs/report_$$c.txt >lvs/netgen_$$c.log 2>&1 ) \
			|| { tail -20 $(LAYOUT)/lvs/netgen_$$c.log; exit 1; }; \
		grep -q "Circuits match uniquely" $(LAYOUT)/lvs/report_$$c.txt \
			&& ! grep -q "Property errors" $(LAYOUT)/lvs/report_$$c.txt \
			|| { grep -i "mismatch\|property\|no matching" $(LAYOUT)/lvs/report_$$c.txt | head -20; \
			     echo "make layout: LVS mismatch in $$c"; exit 1; }; \
		echo "lvs $$c = match"; \
		$(PYTHON) layout/wiring_caps.py $(LAYOUT)/$$c.spice $(LAYOUT)/$${c}_hier.spice || exit 1; \
		signoff extract $(CORE_CONFIG) $$c || exit 1; \
	done

# The bring-up in C (fw/): built with the system compiler into build/fw/, a shared library for the
# model's ctypes binding (model/sqc_bringup.py runs it on the logic, Icarus, around the plant at
# CORNER) and the unit tests on a fake register file.
CC ?= cc
FW_CFLAGS := -O2 -Wall -Wextra -std=c99 -fPIC
FW := build/fw
$(FW)/libsqc_bringup.so: fw/sqc_bringup.c fw/sqc_bringup.h
	mkdir -p $(FW)
	$(CC) $(FW_CFLAGS) -shared -o $@ fw/sqc_bringup.c

$(FW)/test_bringup: fw/test_bringup.c fw/sqc_bringup.c fw/sqc_bringup.h
	mkdir -p $(FW)
	$(CC) $(FW_CFLAGS) -o $@ fw/test_bringup.c fw/sqc_bringup.c

bringup: $(FW)/libsqc_bringup.so
	$(PYTHON) model/sqc_bringup.py --corner $(CORNER) --lib $(FW)/libsqc_bringup.so

fw-test: $(FW)/test_bringup
	$(FW)/test_bringup

# The datasheet, doc/datasheet.md, generated from the last sign-off runs' files in build/signoff/
# (make test, or the two signoff runs): fails on a missing run file, column, row or plot
# (DATASHEET_FLAGS=--allow-missing-plot=NAME.png lets a plot be missing, by hand).
# From a fresh clone (no run yet) it runs the sign-off first (about an hour on 8 cores).
DATASHEET_FLAGS ?=
datasheet:
	@test -s build/signoff/sanquadclock/report.json || $(MAKE) signoff || true
	$(PYTHON) doc/gen_datasheet.py $(DATASHEET_FLAGS)

# The calibration logic through the kit's stock OpenROAD flow (ORFS in $(FLOW_HOME), sky130hd,
# two cores): flow/run.sh writes everything under build/flow/, then the flow bench prints its
# figures from the flow's reports (signoff sim runs the script itself; --reuse reads this run).
FLOW_HOME ?= /opt/orfs/flow
flow:
	FLOW_HOME=$(FLOW_HOME) flow/run.sh
	$(PYTHON) benches/flow.py --reuse
