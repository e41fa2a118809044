# Control logic through the OpenROAD flow, in build/flow

.PHONY: flow

flow:
	tclsh flow/run.tcl
