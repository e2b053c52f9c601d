# LNA layout from its Magic script, and the picture of it in doc/

LAYOUT := $(BUILD)/layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png
layout: $(LAYOUT)/lna.gds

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
