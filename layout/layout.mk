# LNA layout from its Magic script, and the picture of it in doc/

LAYOUT := $(BUILD)/layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png lna-merged
layout: $(LAYOUT)/lna.gds
lna-merged: $(BUILD)/extracted/lna_merged.spice

# Magic writes its generated device cells beside the layout, so it runs in a folder of its own.
# Its GDS has no EXTBlock over the rppd resistors, which extblock.py adds.
$(LAYOUT)/lna.gds: layout/lna.tcl layout/extblock.py
	rm -rf $(LAYOUT)/magic
	mkdir -p $(LAYOUT)/magic
	cd $(LAYOUT)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lna.tcl) </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $(LAYOUT)/magic/lna.gds
	$(PYTHON_KLAYOUT) layout/extblock.py $(LAYOUT)/magic/lna.gds $@

layout-png: $(LAYOUT)/lna.gds layout/lna_png.py
	$(PYTHON_KLAYOUT) layout/lna_png.py $(LAYOUT)/lna.gds doc/lna_layout.png

# Magic's finger-by-finger extraction, as signoff checks it, then each group of identical fingers as one
# unit-finger instance with m, which the channel benches simulate
$(BUILD)/extracted/lna.spice: $(LAYOUT)/lna.gds $(BUILD)/xschem/lna.spice signoff/lna.toml
	signoff extract signoff/lna.toml lna
	test -s $@

$(BUILD)/extracted/lna_merged.spice: $(BUILD)/extracted/lna.spice layout/merge_fingers.tcl
	tclsh layout/merge_fingers.tcl $< $@
