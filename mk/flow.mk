# Logic of Midrac: the stock OpenROAD flow on sky130_fd_sc_hd.
# Included by the project's Makefile; the flow writes everything into build/flow/.
#   make flow   RTL to the routed design, then slack, derate, route violations, cells and area

.PHONY: flow

flow:
	tclsh flow/flow.tcl
