# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of caepa60
# ----------------------------------------------------------------------------
SIGNOFF  := signoff
CONFIGS  := $(wildcard signoff/*.toml)
PYTHON   := python3

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk

.PHONY: all environment test pytest signoff pending sim quick plots bench flow layout layout-pictures crossings crossings-% detector-table build/detector_table.csv model-params model-params-built model-sweeps model-sweeps-rebuilt clean

all: rtl-cosim

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# Every configuration except the locked limits, then the open items, which
# are printed whether sign-off passed or not.

test: environment pytest
	@status=0; $(MAKE) -s signoff || status=1; $(MAKE) -s pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: environment rtl-cosim layout build/detector_table.csv model-params-built model-sweeps-rebuilt
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Machine
# ----------------------------------------------------------------------------
# The environment names the layout script's Python and the stock OpenROAD
# flow. Neither has a default, so a target that needs one stops here.
need_python = $(if $(PYTHON_EXE),,$(error PYTHON_EXE is not set, it must name a Python with the klayout module))
need_flow   = $(if $(FLOW_HOME),,$(error FLOW_HOME is not set, it must name the OpenROAD flow folder))

environment:
	@: $(need_python) $(need_flow)

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# The GDS goes to build/layout and is never committed; the pictures in doc/
# are committed and made again on request.

layout:
	@: $(need_python)
	PDK=ihp-sg13g2 $(PYTHON_EXE) layout/draw_core.py

layout-pictures:
	@: $(need_python)
	PDK=ihp-sg13g2 $(PYTHON_EXE) layout/draw_core.py --pictures

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# The whole macro at typical, and the S-parameter bench alone for a first
# look. Both print signoff's table and exit non-zero only on a failed
# simulation, since a missed row is for make test to judge.
sim: rtl-cosim build/layout/core.gds
	@$(PYTHON) benches/summary.py macro

quick: build/layout/core.gds
	@$(PYTHON) benches/summary.py sparams --rows gain,input_match,stability_k

# drawn once for the design runs, again after a change of the script
build/layout/core.gds: layout/draw_core.py
	@: $(need_python)
	@PDK=ihp-sg13g2 $(PYTHON_EXE) layout/draw_core.py > /dev/null

# Datasheet plots, from the run folders of three benches at the four
# corners, two simulations at a time. The plots stop before drawing while
# the model's sweeps in doc/model are missing.
PLOT_CORNERS := tt,slow_hot,slow_cold,fast_cold
PLOT_OPTIONS ?=

plots: rtl-cosim build/layout/core.gds
	@for bench in sparams detector compression; do \
	    $(PYTHON) benches/summary.py $$bench --corner $(PLOT_CORNERS) --jobs 2 || exit 1; \
	done
	$(PYTHON) doc/plots.py --made-by "make plots$(if $(PLOT_OPTIONS), PLOT_OPTIONS=$(PLOT_OPTIONS))" $(PLOT_OPTIONS)

# One bench at one corner, for example make bench B=compression C=slow_hot
B ?= sparams
C ?= tt
bench: rtl-cosim
	$(SIGNOFF) sim signoff/caepa60.toml $(B) --corner $(C) --samples 0

# Crossed corners, outside CI. Each bench runs over all crossed corners in
# one call, two benches at a time, and its section of doc/crossings.txt is
# replaced by the new output with the commit it was made at. A failed run
# or a missed row fails the target once every section is written, since
# signoff sim exits with 1 for either. Some benches alone:
# make crossings CROSSING_BENCHES="comparator startup"
CROSSINGS := tt_low,tt_high,ff_hot_low,ss_cold_high,ss_passives_fast,ff_passives_slow
CROSSING_BENCHES := sparams compression detector comparator startup biasloop

crossings: rtl-cosim build/layout/core.gds
	@rm -rf build/crossings && mkdir -p build/crossings
	@$(PYTHON) benches/crossings_record.py --stamp build/crossings
	@$(MAKE) -j2 $(addprefix crossings-,$(CROSSING_BENCHES))
	@$(PYTHON) benches/crossings_record.py doc/crossings.txt build/crossings $(CROSSING_BENCHES)

crossings-%:
	@$(SIGNOFF) sim benches/crossings.toml $* --corner $(CROSSINGS) --samples 0 -j 1 \
	    > build/crossings/$*.txt 2>&1; echo $$? > build/crossings/$*.status

# the committed typical table, remade after a change to the detector path
detector-table: rtl-cosim
	$(PYTHON) benches/detector_table.py benches/detector_table.csv

# the table that signoff's rebuilt check compares with the committed one
build/detector_table.csv: rtl-cosim layout
	$(PYTHON) benches/detector_table.py $@

clean:
	rm -rf build
