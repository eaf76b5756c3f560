# Block layouts: GDS from each block's KLayout script, then signoff's DRC, LVS and extraction

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_DIR := $(BUILD)/gds
DRAWN := synarray sumamp act clamp wref bias lshift
# blocks whose script exists, so a block not drawn yet leaves the others buildable
LAYOUT_BLOCKS := $(filter $(DRAWN),$(basename $(notdir $(wildcard layout/*.py))))
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=$(GDS_DIR)/%.gds)
SYNARRAY_GDS := $(GDS_DIR)/synarray.gds

.PHONY: layout drc lvs pex rules picture

layout: $(LAYOUT_GDS)

$(GDS_DIR)/%.gds: layout/%.py layout/draw.py layout/stack.py
	@mkdir -p $(GDS_DIR)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=$@ -r $<

drc: layout
	status=0; for block in $(LAYOUT_BLOCKS); do signoff run signoff/$$block.toml --only drc || status=1; done; exit $$status

lvs: layout
	status=0; for block in $(LAYOUT_BLOCKS); do signoff run signoff/$$block.toml --only lvs || status=1; done; exit $$status

pex: layout
	for block in $(LAYOUT_BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done

rules: layout
	for block in $(LAYOUT_BLOCKS); do $(PYTHON) layout/rules.py $(GDS_DIR)/$$block.gds || exit 1; done

picture: layout
	for block in $(LAYOUT_BLOCKS); do $(PYTHON) layout/png.py $(GDS_DIR)/$$block.gds doc/$${block}_layout.png || exit 1; done
