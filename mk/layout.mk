# ------------------------------------------------------------------
# layout.mk  drawn leaves by Magic, GDS, extraction and picture
# ------------------------------------------------------------------
LAYOUT_DIR  ?= build/layout
MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= python3

# every leaf with a script of its own; the array and the macro have rules below
LEAVES      := $(filter-out serpa_pa serpa_tx,$(patsubst layout/%.tcl,%,$(wildcard layout/serpa_*.tcl)))

# leaves whose GDS holds poly resistors, which extblock.py marks
RES_LEAVES  := serpa_pa serpa_buf serpa_buf_core serpa_tx

.PHONY: layout layout-gds layout-png

layout: layout-gds $(LAYOUT_DIR)/serpa_pa_merged.spice $(LEAVES:%=$(LAYOUT_DIR)/%_merged.spice) \
	$(LAYOUT_DIR)/serpa_tx_merged.spice $(LAYOUT_DIR)/sg13g2_buf_2_merged.spice

# the drawings alone, which a planted layout fault remakes
layout-gds: $(LAYOUT_DIR)/serpa_pa.gds $(LEAVES:%=$(LAYOUT_DIR)/%.gds) $(LAYOUT_DIR)/serpa_tx.gds

# ---- output array ------------------------------------------------------
$(LAYOUT_DIR)/serpa_pa_magic.gds: layout/serpa_pa.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/serpa_pa.tcl \
	    < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	grep "ground_drop_mv" $(LAYOUT_DIR)/magic.log
	test -f $@

# Magic's extraction with each multi-finger MOS as one instance, which
# signoff/serpa.toml simulates; signoff holds it to the schematic
$(LAYOUT_DIR)/serpa_pa_merged.spice: $(LAYOUT_DIR)/serpa_pa.gds spice/serpa_pa.spice layout/merge_fingers.tcl
	signoff extract signoff/pa_core.toml serpa_pa --to $(LAYOUT_DIR)/extracted > $(LAYOUT_DIR)/extract.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_DIR)/extracted/serpa_pa.spice $@

# ---- other leaves: each script writes LAYOUT_DIR/LEAF_magic.gds ------------
$(LAYOUT_DIR)/%_magic.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< \
	    < /dev/null > $(LAYOUT_DIR)/$*_magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*_magic.log; exit 1; }
	test -f $@

# serpa_buf draws serpa_buf_core's script with the loop closed, and its
# schematic places the core's
$(LAYOUT_DIR)/serpa_buf_magic.gds: layout/serpa_buf_core.tcl
$(LAYOUT_DIR)/serpa_buf_merged.spice: spice/serpa_buf_core.spice

$(LAYOUT_DIR)/%.gds: $(LAYOUT_DIR)/%_magic.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@ $(if $(filter $*,$(RES_LEAVES)),,--no-resistors)

# each leaf's configuration is signoff/LEAF.toml
$(LAYOUT_DIR)/%_merged.spice: $(LAYOUT_DIR)/%.gds spice/%.spice signoff/%.toml layout/merge_fingers.tcl
	signoff extract signoff/$*.toml $* --to $(LAYOUT_DIR)/extracted > $(LAYOUT_DIR)/$*_extract.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/$*_extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_DIR)/extracted/$*.spice $@

# intermediate GDS of each leaf, kept for a look
.PRECIOUS: $(LAYOUT_DIR)/%_magic.gds

# ---- macro: the leaves' GDS placed and wired, with its LEF ---------------------
LEAF_GDS    := $(LAYOUT_DIR)/serpa_pa.gds $(LEAVES:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/ports.tcl: $(LEAF_GDS) layout/ports.py
	$(PYTHON_EXE) layout/ports.py $@ $(LEAF_GDS)

$(LAYOUT_DIR)/serpa_tx_magic.gds: layout/serpa_tx.tcl layout/draw.tcl $(LAYOUT_DIR)/ports.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/serpa_tx.tcl \
	    < /dev/null > $(LAYOUT_DIR)/serpa_tx_magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/serpa_tx_magic.log; exit 1; }
	grep "^macro:" $(LAYOUT_DIR)/serpa_tx_magic.log
	test -f $@ -a -f $(LAYOUT_DIR)/serpa_tx.lef

# The macro's configuration names the merged netlist, so its extraction
# is read with that key empty.
$(LAYOUT_DIR)/serpa_tx_merged.spice: $(LAYOUT_DIR)/serpa_tx.gds spice/serpa_tx.spice signoff/serpa_tx.toml \
	    $(wildcard spice/serpa_*.spice) layout/merge_fingers.tcl
	signoff extract -D macro_netlist= signoff/serpa_tx.toml serpa_tx --to $(LAYOUT_DIR)/extracted \
	    > $(LAYOUT_DIR)/serpa_tx_extract.log 2>&1 || { tail -20 $(LAYOUT_DIR)/serpa_tx_extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_DIR)/extracted/serpa_tx.spice $@

# the kit's pin buffer from its own drawing, for the benches that place it
$(LAYOUT_DIR)/sg13g2_buf_2_merged.spice: signoff/serpa_tx.toml layout/merge_fingers.tcl
	mkdir -p $(LAYOUT_DIR)
	signoff extract -D macro_netlist= signoff/serpa_tx.toml sg13g2_buf_2 --to $(LAYOUT_DIR)/extracted \
	    > $(LAYOUT_DIR)/sg13g2_buf_2_extract.log 2>&1 || { tail -20 $(LAYOUT_DIR)/sg13g2_buf_2_extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_DIR)/extracted/sg13g2_buf_2.spice $@

layout-png: $(LAYOUT_DIR)/serpa_pa.gds $(LAYOUT_DIR)/serpa_tx.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/serpa_pa.gds doc/serpa_pa_layout.png
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/serpa_tx.gds doc/serpa_tx_layout.png
