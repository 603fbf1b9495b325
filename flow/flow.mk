# ----------------------------------------------------------------------------
# flow.mk  test logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# Every run starts from an empty build/flow and simulates its own final
# netlist, so no result is carried over from an earlier run.

flow:
	@bash flow/run.sh
