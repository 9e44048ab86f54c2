# TIA drawn in Magic from the kit's generators, and its picture
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: $(LAYOUT_DIR)/tia.gds

$(LAYOUT_DIR)/tia.gds: layout/tia.tcl
	test -f $(MAGIC_RC) || { echo "no Magic set-up of the kit at $(MAGIC_RC)"; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tia.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }
	test -s $@

layout-plot: $(LAYOUT_DIR)/tia.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT_DIR)/tia.gds doc/plots/tia_layout.png
