# ----------------------------------------------------------------------------
# rtl.mk  test logic bench and co-simulation build
# ----------------------------------------------------------------------------

RTL_BUILD   := build/rtl
RTL_SOURCE  := rtl/caepa60_test.sv
RTL_BENCH   := rtl/caepa60_test_tb.sv
IVERILOG    := iverilog -g2012 -Wall
VVP         := vvp -n

.PHONY: logic-bench rtl-cosim

# ----------------------------------------------------------------------------
# Self-checking bench and reset test
# ----------------------------------------------------------------------------
# The log is judged only when both figure lines are there exactly once,
# because a bench that stopped early prints neither.

$(RTL_BUILD)/caepa60_test_tb.vvp: $(RTL_SOURCE) $(RTL_BENCH)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s caepa60_test_tb -o $@ $(RTL_SOURCE) $(RTL_BENCH)

logic-bench: $(RTL_BUILD)/caepa60_test_tb.vvp
	@$(VVP) $< > $(RTL_BUILD)/logic_bench.log 2>&1; status=$$?; \
	cat $(RTL_BUILD)/logic_bench.log; \
	if [ $$status -ne 0 ]; then \
	    echo "error: logic bench exited with status $$status"; exit 1; \
	fi; \
	for figure in failures unknown_outputs; do \
	    count=$$(grep -c "^$$figure = [0-9][0-9]*$$" $(RTL_BUILD)/logic_bench.log); \
	    if [ "$$count" -ne 1 ]; then \
	        echo "error: logic bench printed $$figure $$count times"; exit 1; \
	    fi; \
	done

# ----------------------------------------------------------------------------
# Compiled logic for d_cosim
# ----------------------------------------------------------------------------
# d_cosim takes the first top-level module as the device, so the logic is
# compiled alone.

$(RTL_BUILD)/caepa60_test.vvp: $(RTL_SOURCE)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s caepa60_test -o $@ $(RTL_SOURCE)

rtl-cosim: $(RTL_BUILD)/caepa60_test.vvp
