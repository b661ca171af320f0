# decoder through the stock OpenROAD flow, by hand

.PHONY: flow

flow:
	tclsh flow/run.tcl build/flow
	@grep -h "^corner\|_slack" build/flow/timing_slow.rpt build/flow/timing_fast.rpt
