# decoder through the stock OpenROAD flow, by hand

.PHONY: flow

flow:
	tclsh flow/run.tcl build/flow
