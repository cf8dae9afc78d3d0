# CONTROLLER FLOW
# The routed GDS is rebuilt when the RTL or the flow set-up changes, and flow/run.sh
# always starts the flow from empty folders.
FLOW_GDS := build/flow/results/sky130hd/didtra_control/base/6_final.gds

.PHONY: flow flow-png
flow:
	bash flow/run.sh

$(FLOW_GDS): rtl/didtra_control.sv flow/config.mk flow/constraint.sdc flow/final_checks.tcl flow/run.sh
	bash flow/run.sh

# FIGURE
# The committed doc/figures/didtra_control_routed.png is written by this rule from the routed GDS.
flow-png: $(FLOW_GDS)
	klayout -zz -rd input=$< -rd output=doc/figures/didtra_control_routed.png -r flow/render.py
