LAYOUT_BUILD := build/layout
LAYOUT_CELLS := cells/dline.sp cells/dstage.sp cells/rbias.sp
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-png layout-wiring layout-clean

layout: $(LAYOUT_BUILD)/dline.gds

signoff: layout

# magic exits 0 after a script error, so the gds is removed first and checked after
$(LAYOUT_BUILD)/dline.gds: layout/dline.tcl layout/place.tcl layout/netlist.py layout/gds_fix.py $(LAYOUT_CELLS)
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dline.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $(LAYOUT_BUILD)/dline_magic.gds || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_fix.py $(LAYOUT_BUILD)/dline_magic.gds $@

layout-png: $(LAYOUT_BUILD)/dline.gds
	$(KLAYOUT_PYTHON) layout/png.py $< doc/dline_layout.png

# wiring capacitance of the netlist that signoff extracted last
layout-wiring:
	python3 layout/wiring.py build/signoff/dline/netlists/dline.spice

layout-clean:
	rm -rf $(LAYOUT_BUILD)
