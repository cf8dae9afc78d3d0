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
# The committed doc/figures/didtra_control_routed.png is written by this rule from the routed GDS,
# showing metals 1 to 5 and the block's outline.
flow-png: $(FLOW_GDS)
	klayout -zz -rd input=$< -rd output=doc/figures/didtra_control_routed.png \
	  -rd properties=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
	  -rd layers=68/20,69/20,70/20,71/20,72/20,235/4 -rd size=600x600 -rd labels=0 -r layout/render.py
