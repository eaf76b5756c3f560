# biaxon: build the sequencer netlist, run the unit tests and sign off

CONFIG := signoff/biaxon.toml
LAYER_CONFIG := signoff/layer.toml
# every configuration in signoff/: the column, the layer, and each drawn block on its own
BLOCK_CONFIGS := $(filter-out $(CONFIG) $(LAYER_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
# The column's runs are the longest, so it takes all cores but three, the layer two beside it, and
# the blocks one after another one more.
CORES ?= $(shell nproc)
COLUMN_CORES ?= $(shell echo $$(( $(CORES) > 5 ? $(CORES) - 3 : 1 )))
LAYER_CORES ?= $(shell echo $$(( $(CORES) > 5 ? 2 : 1 )))
BLOCK_CORES ?= 1
BENCHES := linearity summation mac wakeup phases supply activation loop replica
CROSSINGS := ss_hot_low ff_hot_low ss_cold_high ff_cold_high ss_cold_bcs ff_hot_wcs sf_cold fs_hot

space := $(subst ,, )
comma := ,

include rtl/Makefile.inc
include layout/Makefile.inc
include tb/Makefile.inc
include flow/Makefile.inc
include model/Makefile.inc
include doc/Makefile.inc

.PHONY: all build unit signoff test typical crossings stimulus stored clean

all: build

build: seq wctl layout

unit:
	python3 -m pytest -q tests

# every configuration runs even when another fails, and any failing fails the target; the column
# and the layer run beside the blocks, and their output follows the blocks'
signoff: build
	@mkdir -p $(BUILD)
	status=0; \
	signoff run -j $(COLUMN_CORES) $(CONFIG) > $(BUILD)/signoff-column.log 2>&1 & column=$$!; \
	signoff run -j $(LAYER_CORES) $(LAYER_CONFIG) > $(BUILD)/signoff-layer.log 2>&1 & layer=$$!; \
	for config in $(BLOCK_CONFIGS); do signoff run -j $(BLOCK_CORES) $$config || status=1; done; \
	wait $$column || status=1; \
	wait $$layer || status=1; \
	cat $(BUILD)/signoff-column.log; \
	echo; cat $(BUILD)/signoff-layer.log; \
	echo; echo "Open items (signoff/pending):"; grep -v -e '^#' -e '^$$' signoff/pending; \
	exit $$status

test: build unit signoff

# every bench once at the typical corner, figures on the terminal
typical: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# every bench once at each crossing beyond the locked corners, outside CI
crossings: build
	signoff sim benches/crossings.toml $(BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out $(BUILD)/crossings

# the stored-mode pattern, mac and wake-up benches at the three corners, outside CI (benches/stored.toml)
stored: build
	for bench in pattern storedmac storedwake; do signoff sim benches/stored.toml $$bench --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/stored/$$bench || exit 1; done

# the stored-mode benches' write-port stimulus, committed beside the decks
STIMULUS_BENCHES := pattern storedmac storedwake storedsupply
stimulus:
	for bench in $(STIMULUS_BENCHES); do $(PYTHON) tools/writes.py $$bench benches/$${bench}_writes.inc || exit 1; done

clean:
	rm -rf $(BUILD)
