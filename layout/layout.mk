# EVERY BLOCK, DRAWN BY MAGIC FROM THE KIT'S DEVICE GENERATORS
# Each layout/wooshift_*.tcl draws one block of the same name.

LAYOUT_DIR := build/layout
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/wooshift_*.tcl))
LAYOUT_GDS := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl layout/devices.tcl layout/rows.tcl layout/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; echo "magic wrote no $@"; exit 1; }

# Pictures for doc/, not part of CI
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS)
