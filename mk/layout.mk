# ------------------------------------------------------------------
# layout.mk  serpa_pa drawn by Magic, GDS and picture
# ------------------------------------------------------------------
LAYOUT_DIR  ?= build/layout
MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= python3

.PHONY: layout layout-gds layout-png

layout: layout-gds $(LAYOUT_DIR)/serpa_pa_merged.spice

# the drawing alone, which a planted layout fault remakes
layout-gds: $(LAYOUT_DIR)/serpa_pa.gds

$(LAYOUT_DIR)/serpa_pa_magic.gds: layout/serpa_pa.tcl
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/serpa_pa.tcl \
	    < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	grep "ground_drop_mv" $(LAYOUT_DIR)/magic.log
	test -f $@

$(LAYOUT_DIR)/serpa_pa.gds: $(LAYOUT_DIR)/serpa_pa_magic.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@

layout-png: $(LAYOUT_DIR)/serpa_pa.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< doc/serpa_pa_layout.png

# Magic's extraction with each multi-finger MOS as one instance, which
# signoff/serpa.toml simulates; signoff holds it to the schematic
$(LAYOUT_DIR)/serpa_pa_merged.spice: $(LAYOUT_DIR)/serpa_pa.gds spice/serpa_pa.spice layout/merge_fingers.tcl
	signoff extract signoff/pa_core.toml serpa_pa --to $(LAYOUT_DIR)/extracted > $(LAYOUT_DIR)/extract.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_DIR)/extracted/serpa_pa.spice $@
