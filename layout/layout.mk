# LAYOUT
# Each script runs in a folder of its own, where no stale .mag of a block can be loaded, and the GDS
# is written in the same Magic run, since the generated device cells exist only there.
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := didtra_precharge didtra_transfer didtra_converter didtra_schmitt didtra_decode

# The blocks' own GDS are extracted as cells of their own for the model's block runs.
.PHONY: layout $(LAYOUT_BLOCKS:%=layout-%)
layout: build/layout/didtra_cell.gds $(LAYOUT_BLOCKS:%=build/layout/%.gds)
$(LAYOUT_BLOCKS:%=layout-%): layout-%: build/layout/%.gds

# One block alone, with its ports, for checking while drawing
$(LAYOUT_BLOCKS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@rm -rf build/layout/$*.run $@
	@mkdir -p build/layout/$*.run
	cd build/layout/$*.run && printf '%s\n' \
	  'if {[catch {source ../../../layout/$*.tcl} message]} {puts stderr $$message; exit 1}' \
	  'load $*' 'port makeall' 'gds write ../$*.gds' 'exit 0' \
	  | magic -dnull -noconsole -rcfile $(MAGIC_RC) > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for $*, see build/layout/$*.run/magic.log"; exit 1; }

# The cell script sources every block script and writes the GDS itself
build/layout/didtra_cell.gds: $(wildcard layout/*.tcl)
	@rm -rf build/layout/didtra_cell.run $@
	@mkdir -p build/layout/didtra_cell.run
	cd build/layout/didtra_cell.run && printf '%s\n' \
	  'if {[catch {source ../../../layout/didtra_cell.tcl} message]} {puts stderr $$message; exit 1}' \
	  'exit 0' | magic -dnull -noconsole -rcfile $(MAGIC_RC) > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for didtra_cell, see build/layout/didtra_cell.run/magic.log"; exit 1; }

# FIGURE
# The committed doc/figures/didtra_cell_layout.png is written by this rule from the cell's GDS,
# showing wells, diffusion, poly, li, metals 1 to 4 and the MIM.
.PHONY: layout-png
layout-png: build/layout/didtra_cell.gds
	klayout -zz -rd input=$< -rd output=doc/figures/didtra_cell_layout.png \
	  -rd properties=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd layers=64/20,65/20,66/20,67/20,68/20,69/20,70/20,71/20,89/44 -rd size=800x640 -rd labels=1 \
	  -r layout/render.py
