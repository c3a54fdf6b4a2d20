# kohstep core layout
.PHONY: layout layout-png

LAYOUT_DIR = build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Draw the core from its script
layout: $(LAYOUT_DIR)/lna_core.gds $(LAYOUT_DIR)/lna_core.sim.spice

$(LAYOUT_DIR)/lna_core.gds: layout/lna_core.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1
	@grep "^lna_core:" $(LAYOUT_DIR)/magic.log; test -s $@ || { grep -i "error" $(LAYOUT_DIR)/magic.log; exit 1; }

# Extract the core for simulation, fingers joined into devices
$(LAYOUT_DIR)/lna_core.sim.spice: $(LAYOUT_DIR)/lna_core.gds layout/extract.tcl layout/fingers.tcl
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	@grep "^lna_core:" $(LAYOUT_DIR)/extract.log; test -s $(LAYOUT_DIR)/lna_core.fingers.spice || { tail $(LAYOUT_DIR)/extract.log; exit 1; }
	tclsh layout/fingers.tcl $(LAYOUT_DIR)/lna_core.fingers.spice $@

# Render the committed picture of the core
layout-png: $(LAYOUT_DIR)/lna_core.gds
	$(PYTHON_EXE) layout/lna_core_png.py $(LAYOUT_DIR)/lna_core.gds doc/lna_core_layout.png
