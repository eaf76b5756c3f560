# biaxon: build the sequencer netlist, run the unit tests and sign off

CONFIG := signoff/biaxon.toml
CONFIGS := signoff/biaxon.toml signoff/synarray.toml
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

# both configurations run even when the first fails, and either failing fails the target
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build unit signoff

# every bench once at the typical corner, figures on the terminal
typical: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# every bench once at each crossing beyond the locked corners, outside CI
crossings: build
	signoff sim benches/crossings.toml $(BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
