# Logic flow rules

.PHONY: flow

# Run the stock OpenROAD flow on sky130_fd_sc_hd from RTL to the routed design, then report
# slack, derate, route violations, cells and area (everything is written into build/flow/)
flow:
	tclsh flow/flow.tcl
