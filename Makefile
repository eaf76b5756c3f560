# biaxon: build the sequencer netlist, run the unit tests and sign off

CONFIG := signoff/biaxon.toml
# every configuration in signoff/: the column, and each drawn block on its own
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
# the column's runs are the longest, so they start first and the blocks share the cores left
CORES ?= $(shell nproc)
COLUMN_CORES ?= $(shell echo $$(( $(CORES) > 3 ? $(CORES) - 2 : 1 )))
BLOCK_CORES ?= $(shell echo $$(( $(CORES) > 3 ? 2 : 1 )))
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

.PHONY: all build unit signoff test typical crossings clean

all: build

build: seq layout

unit:
	python3 -m pytest -q tests

# every configuration runs even when another fails, and any failing fails the target; the column
# runs beside the blocks, and its output follows theirs
signoff: build
	@mkdir -p $(BUILD)
	status=0; \
	signoff run -j $(COLUMN_CORES) $(CONFIG) > $(BUILD)/signoff-column.log 2>&1 & column=$$!; \
	for config in $(BLOCK_CONFIGS); do signoff run -j $(BLOCK_CORES) $$config || status=1; done; \
	wait $$column || status=1; \
	cat $(BUILD)/signoff-column.log; \
	echo; echo "Open items (signoff/pending):"; grep -v -e '^#' -e '^$$' signoff/pending; \
	exit $$status

test: build unit signoff

# every bench once at the typical corner, figures on the terminal
typical: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# every bench once at each crossing beyond the locked corners, outside CI
crossings: build
	signoff sim benches/crossings.toml $(BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
