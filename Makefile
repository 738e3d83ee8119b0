# sanquadclock: the project's make targets.
#   make loop [CORNER=tt|ss|ff]   the whole transistor loop held in lock at one corner (lock bench)
#   make test                     unit tests, then the whole sign-off run (what CI runs)
CORNER ?= tt
CONFIG := signoff/sanquadclock.toml
PYTHON ?= python3
BENCHES := osc quad ron lock settle

.PHONY: loop test unit signoff $(BENCHES) review model bringup layout datasheet rtl flow

loop:
	signoff sim $(CONFIG) lock --corner $(CORNER)

# One bench at one corner, as the sign-off run has it (make osc CORNER=ss).
osc quad ron settle:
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

model bringup layout datasheet rtl flow:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1
