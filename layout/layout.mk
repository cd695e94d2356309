# EVERY BLOCK, DRAWN BY MAGIC FROM THE KIT'S DEVICE GENERATORS
# Each layout/wooshift_*.tcl draws one block of the same name.

LAYOUT_DIR := build/layout
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/wooshift_*.tcl))
LAYOUT_GDS := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png wiring
layout: $(LAYOUT_GDS)

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl layout/devices.tcl layout/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; echo "magic wrote no $@"; exit 1; }

# Pictures for doc/, not part of CI
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS)

# WIRING OF EVERY DRAWN BLOCK, OUTSIDE CI
# The capacitors of each extracted block, in total and on its switching nets
WIRING_DIR := build/wiring
WIRING_NETS_wooshift_cell_a := oa,oab,ob,obb,obi,obbi,mid_oa,mid_oab
WIRING_NETS_wooshift_cell_b := ob,obb,oa,oab,oai,oabi,b,bn,mid_ob,mid_obb
WIRING_NETS_wooshift_delay := ingn,q,qn,a,an,b,bn,bdone,s1,s2,s3,rx,ry,holdn,pdn
WIRING_NETS_wooshift_buffer := oa,x1,x2,x3,out
WIRING_NETS_wooshift_recharge := oa,oab,rh,rhn,e2,e4,f4,r,rn,clamp
WIRING_NETS_wooshift_clamp := clamp,clamp_n,sense,present,pdn
wiring: $(LAYOUT_GDS)
	signoff extract signoff/wooshift.toml $(LAYOUT_CELLS) --out $(WIRING_DIR)/log --to $(WIRING_DIR)
	$(foreach cell,$(LAYOUT_CELLS),python3 -m measure.wiring $(WIRING_DIR)/$(cell).spice --nets $(WIRING_NETS_$(cell)) &&) true
