# LAYOUT
# Each block script draws its cell; the driver below adds the ports and writes the GDS in the same run,
# since the generated device cells exist only there. A stale .mag of the block would be loaded instead.
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := didtra_precharge didtra_transfer didtra_decode

.PHONY: $(foreach name,$(LAYOUT_BLOCKS),layout-$(name))
$(foreach name,$(LAYOUT_BLOCKS),layout-$(name)): layout-%: build/layout/%.gds

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.mag $@
	cd build/layout && printf '%s\n' \
	  'if {[catch {source ../../layout/$*.tcl} message]} {puts stderr $$message; exit 1}' \
	  'load $*' 'port makeall' 'gds write $*.gds' 'exit 0' \
	  | magic -dnull -noconsole -rcfile $(MAGIC_RC) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no GDS for $*"; exit 1; }

# CELL
# The cell script sources every block script and writes the GDS itself. It runs in a folder of its
# own, where no stale .mag of a block can be loaded.
.PHONY: layout
layout: build/layout/didtra_cell.gds

build/layout/didtra_cell.gds: $(wildcard layout/*.tcl)
	@rm -rf build/layout/didtra_cell.run $@
	@mkdir -p build/layout/didtra_cell.run
	cd build/layout/didtra_cell.run && printf '%s\n' \
	  'if {[catch {source ../../../layout/didtra_cell.tcl} message]} {puts stderr $$message; exit 1}' \
	  'exit 0' | magic -dnull -noconsole -rcfile $(MAGIC_RC) > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "no GDS for didtra_cell"; exit 1; }
