# SCHMITT AND CONVERTER LAYOUT
# Each block runs alone in its own folder, where no stale .mag can be loaded,
# and writes its GDS in the same Magic run that generates its devices.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCHMITT_CONVERTER := didtra_schmitt didtra_converter

.PHONY: $(SCHMITT_CONVERTER:%=layout-%)
$(SCHMITT_CONVERTER:%=layout-%): layout-%: build/layout/%.gds

$(SCHMITT_CONVERTER:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/cells.tcl
	@rm -rf build/layout/$*.run $@
	@mkdir -p build/layout/$*.run
	@printf '%s\n' \
	  'if {[catch {source $(CURDIR)/layout/$*.tcl} message]} {puts stderr $$message; exit 1}' \
	  'load $*' 'port makeall' 'gds write $(CURDIR)/$@' 'quit -noprompt' > build/layout/$*.run/driver.tcl
	cd build/layout/$*.run && magic -dnull -noconsole -rcfile $(MAGIC_RC) driver.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "no GDS for $*, see build/layout/$*.run/magic.log"; exit 1; }
