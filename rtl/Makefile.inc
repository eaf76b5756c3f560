# Wake-up sequencer and weight controller: synthesis and SPICE netlists

BUILD ?= build
PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

SEQ_DIR := $(BUILD)/seq
SEQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
# a bound far above the few seconds that synthesis takes, against a hang in ABC
SYNTH_SECONDS ?= 120
SEQ_PORTS := PD CLK EN EN_N CLAMP CLAMP_N HOLD HOLD_N READY

.PHONY: seq seq-test wctl

seq: $(SEQ_DIR)/seq.spice

$(SEQ_DIR)/seq_synth.v $(SEQ_DIR)/seq_synth.json &: rtl/seq.sv rtl/synth.tcl
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_OUT=$(SEQ_DIR) \
		sh tools/bounded.sh "sequencer synthesis" $(SYNTH_SECONDS) -- $(YOSYS) -q -l $(SEQ_DIR)/synth.log -c rtl/synth.tcl

$(SEQ_DIR)/seq.spice: $(SEQ_DIR)/seq_synth.json tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py $< $@ --top seq --ports $(SEQ_PORTS) --kit-spice $(SEQ_KIT_SPICE)

seq-test:
	$(PYTHON) -m pytest -q tests/test_seq_netlist.py

# weight controller
WCTL_DIR := $(BUILD)/wctl
bus = $(foreach bit,$(shell seq $(2) -1 0),$(1)_$(bit))
WCTL_PORTS := CLK PD RST RUN RDY_IN WE $(call bus,WADDR,3) $(call bus,WDATA,6) $(call bus,RDATA,6) READY \
	$(call bus,D,6) $(call bus,D_N,6) $(call bus,WS,15) $(call bus,WS_N,15)

wctl: $(WCTL_DIR)/wctl.spice

# ABC deadlocks on a long TMPDIR when TERM is unset, so synthesis gets a short one of its own
$(WCTL_DIR)/wctl_synth.v $(WCTL_DIR)/wctl_synth.json &: rtl/wctl.sv rtl/wctl_synth.tcl
	@mkdir -p $(WCTL_DIR)
	tmp=$$(mktemp -d /tmp/wctl.XXXXXX) && trap 'rm -rf "$$tmp"' EXIT && \
	TMPDIR=$$tmp WCTL_LIBERTY=$(SEQ_LIBERTY) WCTL_OUT=$(WCTL_DIR) \
		sh tools/bounded.sh "weight controller synthesis" $(SYNTH_SECONDS) -- $(YOSYS) -q -l $(WCTL_DIR)/synth.log -c rtl/wctl_synth.tcl

$(WCTL_DIR)/wctl.spice: $(WCTL_DIR)/wctl_synth.json tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py $< $@ --top wctl --ports $(WCTL_PORTS) --kit-spice $(SEQ_KIT_SPICE)
