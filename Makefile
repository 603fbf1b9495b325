# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of caepa60
# ----------------------------------------------------------------------------
SIGNOFF  := signoff
CONFIGS  := $(wildcard signoff/*.toml)
PYTHON   := python3

include rtl/rtl.mk

.PHONY: all test pytest signoff pending sim bench detector-table clean

all: rtl-cosim

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# Every configuration except the locked limits, then the open items, which
# are printed whether sign-off passed or not.

test: pytest
	@status=0; $(MAKE) -s signoff || status=1; $(MAKE) -s pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl-cosim
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

sim: rtl-cosim
	$(SIGNOFF) sim signoff/caepa60.toml macro --corner tt --samples 0

# One bench at one corner, for example make bench B=compression C=slow_hot
B ?= sparams
C ?= tt
bench: rtl-cosim
	$(SIGNOFF) sim signoff/caepa60.toml $(B) --corner $(C) --samples 0

detector-table:
	$(PYTHON) benches/detector_table.py

clean:
	rm -rf build
