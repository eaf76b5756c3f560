# Synapse array layout: GDS from the KLayout script, then signoff's DRC, LVS and extraction

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_DIR := $(BUILD)/gds
SYNARRAY_GDS := $(GDS_DIR)/synarray.gds

.PHONY: layout drc lvs pex rules picture

layout: $(SYNARRAY_GDS)

$(SYNARRAY_GDS): layout/synarray.py
	@mkdir -p $(GDS_DIR)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=$@ -r layout/synarray.py

drc: layout
	signoff run signoff/synarray.toml --only drc

lvs: layout
	signoff run signoff/synarray.toml --only lvs

pex: layout
	signoff extract signoff/synarray.toml synarray

rules: layout
	$(PYTHON) layout/rules.py $(SYNARRAY_GDS)

picture: layout
	$(PYTHON) layout/png.py $(SYNARRAY_GDS) doc/synarray_layout.png
