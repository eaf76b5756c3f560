# Wake-up sequencer: synthesis and SPICE netlist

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

.PHONY: seq seq-test

seq: $(SEQ_DIR)/seq.spice

$(SEQ_DIR)/seq_synth.v $(SEQ_DIR)/seq_synth.json &: rtl/seq.sv rtl/synth.tcl
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_OUT=$(SEQ_DIR) \
		sh tools/bounded.sh "sequencer synthesis" $(SYNTH_SECONDS) -- $(YOSYS) -q -l $(SEQ_DIR)/synth.log -c rtl/synth.tcl

$(SEQ_DIR)/seq.spice: $(SEQ_DIR)/seq_synth.json tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py $< $@ --top seq --ports $(SEQ_PORTS) --kit-spice $(SEQ_KIT_SPICE)

seq-test:
	$(PYTHON) -m pytest -q tests/test_seq_netlist.py
